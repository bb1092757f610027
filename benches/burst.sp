Kunara burst
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* Start in power-down with IREF at 0, so that the operating point at t = 0 is the state after
* an infinite sleep. Enable at 20 ns, sleep 40 ns from 425 ns, enable, sleep 1 us from 870 ns,
* enable again; each enable is followed by 400 ns on.
vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0 425n 0 426n {vdd} 465n {vdd} 466n 0 870n 0 871n {vdd} 1870n {vdd} 1871n 0)
rpd npd pd 200
iref vdd iref pwl(0 0 20n 0 21n 50u 425n 50u 426n 0 465n 0 466n 50u 870n 50u 871n 0 1870n 0 1871n 50u)
vterm rterm 0 0

* -40 dBm available from 50 ohm at 300 MHz, running from time 0
vin p1 0 dc 0 sin(0 6.3246m 300meg 0)
rsrc p1 rfin 50

.control
save v(rfout) v(pd) v(xdut.load) v(xdut.xcg_src) v(xdut.xcg_cg_gate) v(xdut.xbuf_srcf) v(xdut.xbuf_gate) v(xdut.vbf) v(xdut.vbq) v(xdut.xai_x) v(xdut.xai_y)
tran 50p 2275n 0 50p
write burst.raw v(rfout) v(pd) v(xdut.load) v(xdut.xcg_src) v(xdut.xcg_cg_gate) v(xdut.xbuf_srcf) v(xdut.xbuf_gate) v(xdut.vbf) v(xdut.vbq) v(xdut.xai_x) v(xdut.xai_y)
.endc
.end
