Kunara burst
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* enable at 20 ns, power down at 420 ns for 1 us, enable again at 1420 ns
vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0 420n 0 421n {vdd} 1420n {vdd} 1421n 0)
rpd npd pd 200
iref vdd iref pwl(0 0 20n 0 21n 50u 420n 50u 421n 0 1420n 0 1421n 50u)
vterm rterm 0 0

* -40 dBm available from 50 ohm at 300 MHz, running from time 0
vin p1 0 dc 0 sin(0 6.3246m 300meg 0)
rsrc p1 rfin 50

.control
save v(rfout) v(pd) v(xdut.load) v(xdut.xcg.src) v(xdut.xbuf.srcf) v(xdut.xbuf.gate) v(xdut.vbf)
tran 20p 1820n 0 20p
write burst.raw v(rfout) v(pd) v(xdut.load) v(xdut.xcg.src) v(xdut.xbuf.srcf) v(xdut.xbuf.gate) v(xdut.vbf)
.endc
.end
