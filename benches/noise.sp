Kunara noise figure
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* enabled, reference on
iref vdd iref 50u
vpd npd 0 0
rpd npd pd 200
vterm rterm 0 0

* 50 ohm source, noiseless: its 290 K noise is added in meas/noise.tcl
vin p1 0 dc 0 ac 1
rsrc p1 rfin 50 noisy=0

.control
op
* report each noise source at the one frequency point
noise v(rfout) vin lin 1 300meg 300meg 1
setplot noise1
write noise.raw

* the curve for the datasheet: total densities only, 30 MHz to 3 GHz
noise v(rfout) vin dec 20 30meg 3g
setplot noise2
write noise_curve.raw onoise_spectrum inoise_spectrum
.endc
.end
