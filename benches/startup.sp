Kunara start-up
.include $ROOT/spice/kunara.spice
.param vdd=1.8

* supply ramps in 100 ns with PD low and the reference on; trim code 100 follows the supply
vdd vdd 0 pwl(0 0 100n {vdd})
vtrim2 trim2 0 pwl(0 0 100n {vdd})
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vpd npd 0 0
rpd npd pd 200
iref vdd iref 50u
xdut vdd 0 rfin rfout iref pd trim2 trim1 trim0 kunara
rload rfout 0 50

* -40 dBm available from 50 ohm at 300 MHz, running from time 0
vin p1 0 dc 0 sin(0 6.3246m 300meg 0)
rsrc p1 rfin 50

.control
save v(rfout)
tran 20p 350n 0 20p
meas tran out_pp pp v(rfout) from=300n to=350n
* the incident amplitude is half the EMF
let gain_db = 20*log10(out_pp/2/3.1623e-3)
echo "gain_db = $&gain_db"
.endc
.end
