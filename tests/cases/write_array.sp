* sram8t_array_16x16 write margin by bit-line sweep on the corner cells r0c0 and r15c15

* default supply for a deck run directly; signoff sets its own after the deck
.param vdd=0.8
.param vlow=-0.3
.csparam half={vdd/2}

* pass 0 writes 0 into r0c0 and 1 into r15c15, pass 1 the opposite
.param pass=0

* Each sweep takes coarse steps of v(s) and then fine ones from its last coarse point that still
* holds the old value, so coarse must divide 1 and fine must divide coarse. The flip is
* interpolated between the same two fine points (2.2 mV apart) as in a sweep in fine steps from end
* to end, which whole=N runs in sweep N (1 to 4) as a check of the coarse search.
.param coarse=0.05
.param fine=0.002
.param whole=0
.csparam coarse={coarse}
.csparam fine={fine}
.csparam whole={whole}

vdd vdd 0 {vdd}
xarr wwl0 rwl0 wwl1 rwl1 wwl2 rwl2 wwl3 rwl3 wwl4 rwl4 wwl5 rwl5 wwl6 rwl6 wwl7 rwl7 wwl8 rwl8
+ wwl9 rwl9 wwl10 rwl10 wwl11 rwl11 wwl12 rwl12 wwl13 rwl13 wwl14 rwl14 wwl15 rwl15 wbl0 wblb0
+ rbl0 wbl1 wblb1 rbl1 wbl2 wblb2 rbl2 wbl3 wblb3 rbl3 wbl4 wblb4 rbl4 wbl5 wblb5 rbl5 wbl6
+ wblb6 rbl6 wbl7 wblb7 rbl7 wbl8 wblb8 rbl8 wbl9 wblb9 rbl9 wbl10 wblb10 rbl10 wbl11 wblb11
+ rbl11 wbl12 wblb12 rbl12 wbl13 wblb13 rbl13 wbl14 wblb14 rbl14 wbl15 wblb15 rbl15 vdd 0
+ sram8t_array_16x16

* only the word line of the selected cell's row is high, r0c0 at v(cell) = 0 and r15c15 at 1
vcell cell 0 0
ewwl0 wwl0 0 vol='vdd*(1 - v(cell))'
ewwl15 wwl15 0 vol='vdd*v(cell)'
vwwl1 wwl1 0 0
vwwl2 wwl2 0 0
vwwl3 wwl3 0 0
vwwl4 wwl4 0 0
vwwl5 wwl5 0 0
vwwl6 wwl6 0 0
vwwl7 wwl7 0 0
vwwl8 wwl8 0 0
vwwl9 wwl9 0 0
vwwl10 wwl10 0 0
vwwl11 wwl11 0 0
vwwl12 wwl12 0 0
vwwl13 wwl13 0 0
vwwl14 wwl14 0 0
vrwl0 rwl0 0 0
vrwl1 rwl1 0 0
vrwl2 rwl2 0 0
vrwl3 rwl3 0 0
vrwl4 rwl4 0 0
vrwl5 rwl5 0 0
vrwl6 rwl6 0 0
vrwl7 rwl7 0 0
vrwl8 rwl8 0 0
vrwl9 rwl9 0 0
vrwl10 rwl10 0 0
vrwl11 rwl11 0 0
vrwl12 rwl12 0 0
vrwl13 rwl13 0 0
vrwl14 rwl14 0 0
vrwl15 rwl15 0 0

* bit-line sweep from vdd down to vlow as v(s) runs from 0 to 1, on the selected cell's column;
* v(s) takes coarse steps up to point v(knee) of the sweep and fine steps after it
vstep step 0 0
vknee knee 0 0
es s 0 vol='coarse*min(v(step), v(knee)) + fine*max(v(step) - v(knee), 0)'
ewbl0 wbl0 0 vol='vdd - (1 - v(cell))*(1 - pass)*v(s)*(vdd - vlow)'
ewblb0 wblb0 0 vol='vdd - (1 - v(cell))*pass*v(s)*(vdd - vlow)'
ewbl15 wbl15 0 vol='vdd - v(cell)*pass*v(s)*(vdd - vlow)'
ewblb15 wblb15 0 vol='vdd - v(cell)*(1 - pass)*v(s)*(vdd - vlow)'
vwbl1 wbl1 0 {vdd}
vwblb1 wblb1 0 {vdd}
vwbl2 wbl2 0 {vdd}
vwblb2 wblb2 0 {vdd}
vwbl3 wbl3 0 {vdd}
vwblb3 wblb3 0 {vdd}
vwbl4 wbl4 0 {vdd}
vwblb4 wblb4 0 {vdd}
vwbl5 wbl5 0 {vdd}
vwblb5 wblb5 0 {vdd}
vwbl6 wbl6 0 {vdd}
vwblb6 wblb6 0 {vdd}
vwbl7 wbl7 0 {vdd}
vwblb7 wblb7 0 {vdd}
vwbl8 wbl8 0 {vdd}
vwblb8 wblb8 0 {vdd}
vwbl9 wbl9 0 {vdd}
vwblb9 wblb9 0 {vdd}
vwbl10 wbl10 0 {vdd}
vwblb10 wblb10 0 {vdd}
vwbl11 wbl11 0 {vdd}
vwblb11 wblb11 0 {vdd}
vwbl12 wbl12 0 {vdd}
vwblb12 wblb12 0 {vdd}
vwbl13 wbl13 0 {vdd}
vwblb13 wblb13 0 {vdd}
vwbl14 wbl14 0 {vdd}
vwblb14 wblb14 0 {vdd}
vrbl0 rbl0 0 {vdd}
vrbl1 rbl1 0 {vdd}
vrbl2 rbl2 0 {vdd}
vrbl3 rbl3 0 {vdd}
vrbl4 rbl4 0 {vdd}
vrbl5 rbl5 0 {vdd}
vrbl6 rbl6 0 {vdd}
vrbl7 rbl7 0 {vdd}
vrbl8 rbl8 0 {vdd}
vrbl9 rbl9 0 {vdd}
vrbl10 rbl10 0 {vdd}
vrbl11 rbl11 0 {vdd}
vrbl12 rbl12 0 {vdd}
vrbl13 rbl13 0 {vdd}
vrbl14 rbl14 0 {vdd}
vrbl15 rbl15 0 {vdd}

* Every dc starts afresh from these nodesets at v(s) = 0 and each later point from the one before,
* so the fine steps reach the flip along the held value and never start on the written one, which
* is stable there as well. The two sweeps of a pass share the nodesets, so the netlist is loaded
* twice and not four times.
.nodeset v(xarr.q_r0c0)={(1 - pass)*vdd} v(xarr.qb_r0c0)={pass*vdd}
+ v(xarr.q_r15c15)={pass*vdd} v(xarr.qb_r15c15)={(1 - pass)*vdd}

* KLU: Sparse 1.3 takes some 6 s a factorisation on the extracted array with its 9585 coupling
* capacitors, KLU under a millisecond (doc/arrays.md, Solver).
.option klu

.control
set num_threads=1

* each sweep's name, the storage node that it pulls down and the bit line that it sweeps
set names = ( r0c0_write0 r15c15_write1 r0c0_write1 r15c15_write0 )
set nodes = ( xarr.q_r0c0 xarr.qb_r15c15 xarr.qb_r0c0 xarr.q_r15c15 )
set lines = ( wbl0 wblb15 wblb0 wbl15 )
let steps = 1/coarse
set coarse_steps = $&steps
let steps = coarse/fine
set window_steps = $&steps
let steps = 1/fine
set fine_steps = $&steps

foreach sweep 1 2 3 4
  if $sweep eq 3
    alterparam pass=1
    reset
  end
  let cell = 1 - $sweep % 2
  alter vcell dc=$&cell
  set node = $nodes[$sweep]
  set line = $lines[$sweep]
  set found = 0

  * coarse steps over the whole range
  if whole ne $sweep
    alter vknee dc=$coarse_steps
    dc vstep 0 $coarse_steps 1
    if v($node)[0] ge half and vecmin(v($node)) lt half
      let k = 1
      while v($node)[k] ge half
        let k = k + 1
      end

      * the same coarse steps up to point k - 1, then fine steps up to point k
      let knee = k - 1
      let last = knee + $window_steps
      set knee = $&knee
      set last = $&last
      alter vknee dc=$knee
      dc vstep 0 $last 1
      if vecmin(v($node)[0,$knee]) ge half and vecmin(v($node)) lt half
        set found = 1
      end
    end
  end

  * Fine steps from end to end when the cell is never written or does not hold at the start, and
  * when the second sweep does not hold up to point k - 1 and flip before point k, as after a
  * coarse step that wrote the cell early.
  if $found eq 0
    alter vknee dc=0
    dc vstep 0 $fine_steps 1
  end

  if vecmin(v($node)) lt half
    meas dc flip find v($line) when v($node)=$&half fall=1
    let margin_mv = 1000*flip
  else
    let margin_mv = 1000*(half - v($node)[length(v($node)) - 1])
  end
  set $names[$sweep] = $&margin_mv
end

* the worst of the four
let r0c0_write0_mv = $r0c0_write0
let r0c0_write1_mv = $r0c0_write1
let r15c15_write0_mv = $r15c15_write0
let r15c15_write1_mv = $r15c15_write1
let margin_mv = r0c0_write0_mv
if r0c0_write1_mv lt margin_mv
  let margin_mv = r0c0_write1_mv
end
if r15c15_write0_mv lt margin_mv
  let margin_mv = r15c15_write0_mv
end
if r15c15_write1_mv lt margin_mv
  let margin_mv = r15c15_write1_mv
end
print r0c0_write0_mv r0c0_write1_mv r15c15_write0_mv r15c15_write1_mv
print margin_mv
.endc

.end
