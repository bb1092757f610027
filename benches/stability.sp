Kunara stability after enable and after a kick into y
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* enable at 20 ns, input terminated in 50 ohm
vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rpd npd pd 200
iref vdd iref pwl(0 0 20n 0 21n 50u)
vterm rterm 0 0
rsrc rfin 0 50

* kick y with 100 fC once the amplifier has settled, because the ports cannot see the M1 to M2 loop
ikick 0 xdut.xai_y pwl(0 0 422n 0 422.2n 100u 423.2n 100u 423.4n 0)

.control
save v(rfout) v(xdut.xai_y)
tran 50p 520n

* ring at the output after enable
meas tran ring_pp pp v(rfout) from=320n to=420n
let ring_mv = ring_pp*1e3
echo "ring_mv = $&ring_mv"

* kick: fit the settling tail of y from 400 to 420 ns with one exponential, then read what is left
meas tran y400 avg v(xdut.xai_y) from=399n to=401n
meas tran y410 avg v(xdut.xai_y) from=409n to=411n
meas tran y420 avg v(xdut.xai_y) from=419n to=421n
let ratio = (y420 - y410)/(y410 - y400 + 1e-15)
if ratio > 0 and ratio < 0.98
  let scale = (y410 - y400)/(ratio - 1)
  let residue = v(xdut.xai_y) - (y400 - scale + scale*exp(ln(ratio)*(time - 400n)/10n))
else
  let residue = v(xdut.xai_y) - (y420 + (y420 - y400)*(time - 420n)/20n)
end
meas tran kick_pp pp residue from=422n to=432n
meas tran kick_ring_pp pp residue from=442n to=520n
let kick_mv = kick_pp*1e3
let kick_ring_mv = kick_ring_pp*1e3
echo "kick_mv = $&kick_mv"

* print no ring when the kick did not reach y, because a kick that moved nothing proves nothing
if kick_mv < 5
  echo "stability: the kick moved y by $&kick_mv mV only"
else
  echo "kick_ring_mv = $&kick_ring_mv"
end
.endc
.end
