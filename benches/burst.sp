Kunara burst
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* Start in power-down with IREF at 0, so that the operating point at t = 0 is the state after an
* infinite sleep. Enable at 20 ns for 400 ns, then sleep 10, 40, 100, 300 ns and 1 us, each
* followed by 150 ns on. IREF is gated with PD.
vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0 420n 0 421n {vdd} 430n {vdd} 431n 0 580n 0 581n {vdd} 620n {vdd} 621n 0
+ 770n 0 771n {vdd} 870n {vdd} 871n 0 1020n 0 1021n {vdd} 1320n {vdd} 1321n 0 1470n 0 1471n {vdd} 2470n {vdd} 2471n 0)
rpd npd pd 200
iref vdd iref pwl(0 0 20n 0 21n 50u 420n 50u 421n 0 430n 0 431n 50u 580n 50u 581n 0 620n 0 621n 50u
+ 770n 50u 771n 0 870n 0 871n 50u 1020n 50u 1021n 0 1320n 0 1321n 50u 1470n 50u 1471n 0 2470n 0 2471n 50u)
vterm rterm 0 0

* -40 dBm available from 50 ohm at 300 MHz, running from time 0
vin p1 0 dc 0 sin(0 6.3246m 300meg 0)
rsrc p1 rfin 50

.control
save v(rfout) v(pd) v(xdut.load) v(xdut.xcg_src) v(xdut.xcg_cg_gate) v(xdut.xcg_tail_gate) v(xdut.xbuf_srcf) v(xdut.xbuf_gate) v(xdut.xbuf_gsk) v(xdut.xai_gpl) v(xdut.xai_gms) v(xdut.xai_x) v(xdut.xai_y) v(xdut.vbt) v(xdut.vbg) v(xdut.vbc) v(xdut.vbpl) v(xdut.vbs) v(xdut.vbq) v(xdut.vbk) v(xdut.vbf) v(xdut.xbias_rdyb) v(xdut.xbias_bst)
tran 50p 2625n 0 50p
write burst.raw v(rfout) v(pd) v(xdut.load) v(xdut.xcg_src) v(xdut.xcg_cg_gate) v(xdut.xcg_tail_gate) v(xdut.xbuf_srcf) v(xdut.xbuf_gate) v(xdut.xbuf_gsk) v(xdut.xai_gpl) v(xdut.xai_gms) v(xdut.xai_x) v(xdut.xai_y) v(xdut.vbt) v(xdut.vbg) v(xdut.vbc) v(xdut.vbpl) v(xdut.vbs) v(xdut.vbq) v(xdut.vbk) v(xdut.vbf) v(xdut.xbias_rdyb) v(xdut.xbias_bst)
.endc
.end
