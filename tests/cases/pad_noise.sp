Kunara test case, noise of a matched 6 dB pad
* The pad's resistors are at 290 K through the circuit temperature, the source and load are
* noiseless, so the noise figure equals the loss, 6.02 dB.

.temp 16.85
vin p1 0 dc 0 ac 1
rsrc p1 a 50 noisy=0
ra a m 16.61
rb m 0 66.93
rc m b 16.61
rload b 0 50 noisy=0

.control
set num_threads=1
noise v(b) vin lin 1 300meg 300meg 1
setplot noise1
write pad_noise.raw
.endc
.end
