* sram8t_cell read bit-line leakage of an unselected cell, Q = 1 and Q = 0

* default supply for a deck run directly; signoff sets its own after the deck
.param vdd=0.8
.param droop=0.4
.csparam top={vdd}
.csparam low={vdd - droop}

* two unselected cells in hold, RBL of each held high by its own source
vdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl1 rbl1 0 {vdd}
vrbl0 rbl0 0 {vdd}
xone wwl wbl wblb rwl rbl1 q1 qb1 vdd 0 sram8t_cell
xzero wwl wbl wblb rwl rbl0 q0 qb0 vdd 0 sram8t_cell

.nodeset v(q1)={vdd} v(qb1)=0 v(q0)=0 v(qb0)={vdd}

.control
op

* A cell that lost its data would give the wrong current, so the figures are
* printed only when both latches hold what the nodeset gave them.
if v(q1) gt top/2 and v(qb1) lt top/2 and v(q0) lt top/2 and v(qb0) gt top/2
  let leak1_na = -1e9*i(vrbl1)
  let leak0_na = -1e9*i(vrbl0)
  print leak1_na leak0_na
else
  echo lost state in the hold latches
end

* same cells with RBL already drooped by the sense threshold
alter vrbl1 dc = $&low
alter vrbl0 dc = $&low
op
if v(q1) gt top/2 and v(q0) lt top/2
  let leak1_low_na = -1e9*i(vrbl1)
  let leak0_low_na = -1e9*i(vrbl0)
  print leak1_low_na leak0_low_na
end
.endc

.end
