* sram8t_cell hold static noise margin, butterfly by rotated axes

* default supply for a deck run directly; signoff sets its own after the deck
.param vdd=0.8
.param root2=1.41421356

* one cell in hold
vdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
xcell wwl wbl wblb rwl rbl q qb vdd 0 sram8t_cell

* rotated sweep: u = (vq - vqb)/root2 runs from -vdd/root2 to vdd/root2
vsweep s 0 0
eu u 0 vol='v(s)*vdd/root2'

* Each forcing source reaches its node through a resistor that is switched
* between 1 mOhm and 1e15 Ohm, so one cell gives both halves of the butterfly
* and keeps its mismatch sample.
eq fq 0 vol='root2*v(u) + v(qb)'
rq fq q 1e-3
eqb fqb 0 vol='v(q) - root2*v(u)'
rqb fqb qb 1e15

.control
* QB read with Q forced
dc vsweep -1 1 0.002
let u1 = v(u)
let along1 = v(u) + sqrt(2)*v(qb)

* Q read with QB forced
alter rq = 1e15
alter rqb = 1e-3
dc vsweep -1 1 0.002
let along2 = sqrt(2)*v(q) - v(u)

* The first curve lies outside the second in the lobe at u < 0 and inside it
* at u > 0; the masks keep each lobe's maximum from picking up the tails.
let gap = dc1.along1 - along2
let left = gap*(dc1.u1 lt 0) - (dc1.u1 ge 0)
let right = -gap*(dc1.u1 gt 0) - (dc1.u1 le 0)
let snm_left_mv = 1000*vecmax(left)/sqrt(2)
let snm_right_mv = 1000*vecmax(right)/sqrt(2)
if snm_left_mv lt snm_right_mv
  let snm_mv = snm_left_mv
else
  let snm_mv = snm_right_mv
end
print snm_left_mv snm_right_mv
print snm_mv
.endc

.end
