Kunara after a 1 ms sleep
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* Start in power-down with IREF at 0, enable at 20 ns for 400 ns, sleep 1 ms, enable for 150 ns.
vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0 420n 0 421n {vdd} 1000420n {vdd} 1000421n 0)
rpd npd pd 200
iref vdd iref pwl(0 0 20n 0 21n 50u 420n 50u 421n 0 1000420n 0 1000421n 50u)
vterm rterm 0 0

* Gate the tone off through the sleep, so that the time step can grow there; the tone itself is
* the burst's -40 dBm at 300 MHz behind 50 ohm.
vtone tone 0 dc 0 sin(0 6.3246m 300meg 0)
venv envelope 0 pwl(0 1 425n 1 430n 0 1000400n 0 1000405n 1)
bin p1 0 v = v(tone) * v(envelope)
rsrc p1 rfin 50

* Tighten the truncation-error tolerance to keep about 20 steps in each cycle of the tone while it
* is on; with the default, the steps reach 0.6 ns there and the cycles cannot be read.
.options trtol=0.05

.control
save v(rfout) v(pd) v(xdut.load) v(xdut.xcg_src) v(xdut.xcg_cg_gate) v(xdut.xcg_tail_gate) v(xdut.xbuf_srcf) v(xdut.xbuf_gate) v(xdut.xbuf_gsk) v(xdut.xai_gpl) v(xdut.xai_gms) v(xdut.xai_x) v(xdut.xai_y) v(xdut.vbf) v(xdut.vbq)
tran 50p 1000575n 0 10n
write long_sleep.raw v(rfout) v(pd) v(xdut.load) v(xdut.xcg_src) v(xdut.xcg_cg_gate) v(xdut.xcg_tail_gate) v(xdut.xbuf_srcf) v(xdut.xbuf_gate) v(xdut.xbuf_gsk) v(xdut.xai_gpl) v(xdut.xai_gms) v(xdut.xai_x) v(xdut.xai_y) v(xdut.vbf) v(xdut.vbq)
.endc
.end
