Kunara test case, resistive pads between two 50 ohm ports
* a matched 6 dB T pad (K = 2.116) and an unmatched one

v1 p1 0 dc 0 ac 2
r1 p1 a1 50
ra1 a1 m1 16.61
rb1 m1 0 66.93
rc1 m1 b1 16.61
v2 p2 0 dc 0 ac 0
r2 p2 b1 50

v3 p3 0 dc 0 ac 2
r3 p3 a2 50
ra2 a2 m2 40
rb2 m2 0 60
rc2 m2 b2 5
v4 p4 0 dc 0 ac 0
r4 p4 b2 50

.control
set num_threads=1
ac dec 5 1meg 1g
let v1f = v(a1)
let v2f = v(b1)
let u1f = v(a2)
let u2f = v(b2)
write pad_forward.raw v1f v2f u1f u2f
alter v1 ac = 0
alter v2 ac = 2
alter v3 ac = 0
alter v4 ac = 2
ac dec 5 1meg 1g
let v1r = v(a1)
let v2r = v(b1)
let u1r = v(a2)
let u2r = v(b2)
set filetype=ascii
write pad_reverse.raw v1r v2r u1r u2r
.endc
.end
