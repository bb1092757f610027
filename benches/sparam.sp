Kunara S-parameters
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* enabled, reference on
iref vdd iref 50u
vpd npd 0 0
rpd npd pd 200

* 50 ohm ports; each run drives one with an EMF of 2 V so that the incident wave is 1 V.
* Port 2's source drives the fixture's 50 ohm load from rterm.
v1 p1 0 dc 0 ac 2
r1 p1 rfin 50
v2 rterm 0 dc 0 ac 0

.control
op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"

* drive port 1
ac dec 40 1meg 10g
let v1f = v(rfin)
let v2f = v(rfout)
write sparam_forward.raw v1f v2f

* drive port 2
alter v1 ac = 0
alter v2 ac = 2
ac dec 40 1meg 10g
let v1r = v(rfin)
let v2r = v(rfout)
write sparam_reverse.raw v1r v2r
.endc
.end
