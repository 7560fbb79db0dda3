* sram8t_array_16x16 supply current in hold, checkerboard written, word lines low, bit lines at VDD

* default supply for a deck run directly; signoff sets its own after the deck
.param vdd=1.2
.param edge=50p
.csparam half={vdd/2}

* The figure counts the 68 dummy cells of the ring with the 256 array cells: they hold Q = 0 and
* leak from VDD and from the live bit lines like any other cell.

vdd vdd 0 {vdd}
vrwl rwl 0 0
xarr wwl0 rwl wwl1 rwl wwl2 rwl wwl3 rwl wwl4 rwl wwl5 rwl wwl6 rwl wwl7 rwl wwl8 rwl wwl9 rwl
+ wwl10 rwl wwl11 rwl wwl12 rwl wwl13 rwl wwl14 rwl wwl15 rwl wbl0 wblb0 rbl0 wbl1 wblb1 rbl1
+ wbl2 wblb2 rbl2 wbl3 wblb3 rbl3 wbl4 wblb4 rbl4 wbl5 wblb5 rbl5 wbl6 wblb6 rbl6 wbl7 wblb7
+ rbl7 wbl8 wblb8 rbl8 wbl9 wblb9 rbl9 wbl10 wblb10 rbl10 wbl11 wblb11 rbl11 wbl12 wblb12 rbl12
+ wbl13 wblb13 rbl13 wbl14 wblb14 rbl14 wbl15 wblb15 rbl15 vdd 0 sram8t_array_16x16

* checkerboard Q = (r + c) mod 2: even rows take 1 in odd columns, then odd rows in even columns
vwordeven weven 0 pwl(0 0 0.4n 0 '0.4n+edge' {vdd} 1.4n {vdd} '1.4n+edge' 0)
vwordodd wodd 0 pwl(0 0 1.8n 0 '1.8n+edge' {vdd} 2.8n {vdd} '2.8n+edge' 0)
vbiteven beven 0 pwl(0 {vdd} 0.2n {vdd} '0.2n+edge' 0 1.6n 0 '1.6n+edge' {vdd})
vbitodd bodd 0 pwl(0 {vdd} 1.6n {vdd} '1.6n+edge' 0 3.0n 0 '3.0n+edge' {vdd})

ewwl0 wwl0 0 weven 0 1
ewwl2 wwl2 0 weven 0 1
ewwl4 wwl4 0 weven 0 1
ewwl6 wwl6 0 weven 0 1
ewwl8 wwl8 0 weven 0 1
ewwl10 wwl10 0 weven 0 1
ewwl12 wwl12 0 weven 0 1
ewwl14 wwl14 0 weven 0 1

ewwl1 wwl1 0 wodd 0 1
ewwl3 wwl3 0 wodd 0 1
ewwl5 wwl5 0 wodd 0 1
ewwl7 wwl7 0 wodd 0 1
ewwl9 wwl9 0 wodd 0 1
ewwl11 wwl11 0 wodd 0 1
ewwl13 wwl13 0 wodd 0 1
ewwl15 wwl15 0 wodd 0 1

* Every bit-line source returns through rail, so the one meter vrail carries the precharge
* current of all 48 lines.
vrail rail 0 0
ewbl0 wbl0 rail beven 0 1
ewblb0 wblb0 rail bodd 0 1
vrbl0 rbl0 rail {vdd}
ewbl1 wbl1 rail bodd 0 1
ewblb1 wblb1 rail beven 0 1
vrbl1 rbl1 rail {vdd}
ewbl2 wbl2 rail beven 0 1
ewblb2 wblb2 rail bodd 0 1
vrbl2 rbl2 rail {vdd}
ewbl3 wbl3 rail bodd 0 1
ewblb3 wblb3 rail beven 0 1
vrbl3 rbl3 rail {vdd}
ewbl4 wbl4 rail beven 0 1
ewblb4 wblb4 rail bodd 0 1
vrbl4 rbl4 rail {vdd}
ewbl5 wbl5 rail bodd 0 1
ewblb5 wblb5 rail beven 0 1
vrbl5 rbl5 rail {vdd}
ewbl6 wbl6 rail beven 0 1
ewblb6 wblb6 rail bodd 0 1
vrbl6 rbl6 rail {vdd}
ewbl7 wbl7 rail bodd 0 1
ewblb7 wblb7 rail beven 0 1
vrbl7 rbl7 rail {vdd}
ewbl8 wbl8 rail beven 0 1
ewblb8 wblb8 rail bodd 0 1
vrbl8 rbl8 rail {vdd}
ewbl9 wbl9 rail bodd 0 1
ewblb9 wblb9 rail beven 0 1
vrbl9 rbl9 rail {vdd}
ewbl10 wbl10 rail beven 0 1
ewblb10 wblb10 rail bodd 0 1
vrbl10 rbl10 rail {vdd}
ewbl11 wbl11 rail bodd 0 1
ewblb11 wblb11 rail beven 0 1
vrbl11 rbl11 rail {vdd}
ewbl12 wbl12 rail beven 0 1
ewblb12 wblb12 rail bodd 0 1
vrbl12 rbl12 rail {vdd}
ewbl13 wbl13 rail bodd 0 1
ewblb13 wblb13 rail beven 0 1
vrbl13 rbl13 rail {vdd}
ewbl14 wbl14 rail beven 0 1
ewblb14 wblb14 rail bodd 0 1
vrbl14 rbl14 rail {vdd}
ewbl15 wbl15 rail bodd 0 1
ewblb15 wblb15 rail beven 0 1
vrbl15 rbl15 rail {vdd}

.control
set num_threads=1
save i(vdd) i(vrail) v(xarr.q_r0c0) v(xarr.q_r0c1) v(xarr.q_r1c0) v(xarr.q_r1c1)
+ v(xarr.q_r15c14) v(xarr.q_r15c15)

* Gear, as the trapezoidal rule rings on the node capacitances once the steps grow long and the
* supply current swings by microamps about its mean. The read node between T8 and T7 of a cell
* written to 0 recharges through off devices alone and takes some 200 us to settle, so the run
* lasts 1 ms and the figure is the last window, checked against the one before it.
option method=gear
tran 10p 1m 0 20u

let supply_ua = -1e6*(i(vdd) + i(vrail))
meas tran early_ua avg supply_ua from=0.6m to=0.8m
meas tran late_ua avg supply_ua from=0.8m to=1m
let drift = abs(late_ua - early_ua)/late_ua

* the figure only when the checkerboard is in place and the current has settled
meas tran q00 find v(xarr.q_r0c0) at=1m
meas tran q01 find v(xarr.q_r0c1) at=1m
meas tran q10 find v(xarr.q_r1c0) at=1m
meas tran q11 find v(xarr.q_r1c1) at=1m
meas tran q1514 find v(xarr.q_r15c14) at=1m
meas tran q1515 find v(xarr.q_r15c15) at=1m
if q00 lt half and q01 gt half and q10 gt half and q11 lt half and q1514 gt half and q1515 lt half
  if drift lt 0.01
    let array_ua = late_ua
    print array_ua
  else
    echo supply current not settled: $&early_ua uA then $&late_ua uA
  end
else
  echo checkerboard not written: q_r0c0 $&q00 q_r0c1 $&q01 q_r1c0 $&q10 q_r1c1 $&q11
end
.endc

.end
