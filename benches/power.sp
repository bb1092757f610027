Kunara power
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* PD high from power-up for 2 us, then enabled for 0.5 us; the reference follows PD
vpd npd 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd npd pd 200
iref vdd iref pwl(0 0 2u 0 2.001u 50u)
vterm rterm 0 0
rsrc rfin 0 50

.control
save i(vdd) v(vdd)
tran 1n 2.5u
meas tran idd_off avg i(vdd) from=1.8u to=2u
let pdd = -v(vdd)*i(vdd)
meas tran pdd_on avg pdd from=2.4u to=2.5u
let off_ua = -idd_off*1e6
let on_mw = pdd_on*1e3
echo "off_ua = $&off_ua"
echo "on_mw = $&on_mw"
.endc
.end
