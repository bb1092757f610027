Kunara test case, a non-reciprocal two-port between two 50 ohm ports
* Y11 = 1/40, Y22 = 1/60, forward transconductance 0.1 S, reverse 0.002 S

v1 p1 0 dc 0 ac 2
r1 p1 a 50
ra a 0 40
gf b 0 a 0 0.1
gr a 0 b 0 0.002
rb b 0 60
v2 p2 0 dc 0 ac 0
r2 p2 b 50

.control
set num_threads=1
ac lin 1 300meg 300meg
let v1f = v(a)
let v2f = v(b)
write twoport_forward.raw v1f v2f
alter v1 ac = 0
alter v2 ac = 2
ac lin 1 300meg 300meg
let v1r = v(a)
let v2r = v(b)
write twoport_reverse.raw v1r v2r
.endc
.end
