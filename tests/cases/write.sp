* sram8t_cell write margin by bit-line sweep, worse of writing 0 and writing 1

* default supply for a deck run directly; signoff sets its own after the deck
.param vdd=0.8
.param vlow=-0.3
.csparam half={vdd/2}

* side 0 writes 0 (Q = 1 held, WBL swept), side 1 writes 1 (Q = 0 held, WBLB swept)
.param side=0

vdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xcell wwl wbl wblb rwl rbl q qb vdd 0 sram8t_cell

* bit-line sweep from vdd down to vlow as v(s) runs from 0 to 1
vsweep s 0 0
ewbl wbl 0 vol='vdd - (1 - side)*v(s)*(vdd - vlow)'
ewblb wblb 0 vol='vdd - side*v(s)*(vdd - vlow)'

.nodeset v(q)={(1 - side)*vdd} v(qb)={side*vdd}

.control
* write 0
dc vsweep 0 1 0.001
if vecmin(v(q)) lt half
  meas dc flip find v(wbl) when v(q)=$&half fall=1
  let margin0_mv = 1000*flip
else
  let margin0_mv = 1000*(half - v(q)[length(v(q)) - 1])
end
set write0 = $&margin0_mv

* write 1 on the same mismatch sample
alterparam side=1
reset
dc vsweep 0 1 0.001
if vecmin(v(qb)) lt half
  meas dc flip find v(wblb) when v(qb)=$&half fall=1
  let margin1_mv = 1000*flip
else
  let margin1_mv = 1000*(half - v(qb)[length(v(qb)) - 1])
end

let margin0_mv = $write0
if margin0_mv lt margin1_mv
  let margin_mv = margin0_mv
else
  let margin_mv = margin1_mv
end
print margin0_mv margin1_mv
print margin_mv
.endc

.end
