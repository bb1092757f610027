Kunara upper band edge with and without the Q-enhancement network
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* enabled, reference on
iref vdd iref 50u
vpd npd 0 0
rpd npd pd 200

* port 1 drives an EMF of 2 V, so that S21 is v(rfout); port 2 is the fixture's 50 ohm load
v1 p1 0 dc 0 ac 2
r1 p1 rfin 50
vterm rterm 0 0

.control
set num_threads=1
op

* sweep with the RG-CN network in place
ac dec 100 1meg 10g
let s21_on = v(rfout)
write technique_on.raw s21_on

* short RG, so that CN is a plain capacitor at y
alter r.xdut.xai.xrg.rbody resistance=1m
alter r.xdut.xai.xrg.rhead resistance=1m
ac dec 100 1meg 10g
let s21_cn = v(rfout)
write technique_cn.raw s21_cn

* open CN as well
alter c.xdut.xai.xcn.c1 capacitance=1e-21
ac dec 100 1meg 10g
let s21_off = v(rfout)
write technique_off.raw s21_off
.endc
.end
