Kunara stability after enable
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* enable at 20 ns, input terminated in 50 ohm
vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rpd npd pd 200
iref vdd iref pwl(0 0 20n 0 21n 50u)
vterm rterm 0 0
rsrc rfin 0 50

.control
save v(rfout)
tran 50p 420n
meas tran ring_pp pp v(rfout) from=320n to=420n
let ring_mv = ring_pp*1e3
echo "ring_mv = $&ring_mv"
.endc
.end
