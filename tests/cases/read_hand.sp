* sram8t_cell read stack current and bit-line load, inputs of the read-delay hand calculation

* default supply for a deck run directly
.param vdd=0.8
.csparam top={vdd}
.csparam mid={vdd/2}

vdd vdd 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}

* cell read: Q = 1 and RWL high, RBL swept from VDD down to VDD/2
vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}
xread wwl wbl wblb rwl rbl q qb vdd 0 sram8t_cell
.nodeset v(q)={vdd} v(qb)=0

* idle cell: Q = 0 and RWL low, its RBL ramped from 0 to VDD in 1 ns
vrbl2 rbl2 0 pwl(0 0 1n {vdd})
xidle wwl wbl wblb 0 rbl2 q2 qb2 vdd 0 sram8t_cell
.nodeset v(q2)=0 v(qb2)={vdd}

.control
set num_threads=1

* mean of 1/I over the swing, in 1/uA, which is ns per fF and volt
dc vrbl $&top $&mid -0.001
let stack_ua = -1e6*i(vrbl)
let ns_per_fv = mean(1/stack_ua)
print ns_per_fv

* charge the idle cell takes from RBL over the upper half of the swing
tran 1p 1n
meas tran charge integ i(vrbl2) from=0.5n to=1n
let cell_ff = -1e15*charge/mid
print cell_ff
.endc

.end
