* sram8t_array_16x16 read delay, RWL0 at 50 % to RBL15 at 50 %, cell r0c15 holding Q = 1

* default supply for a deck run directly; signoff sets its own after the deck
.param vdd=0.8
.param edge=50p
.csparam half={vdd/2}
.csparam ready={0.95*vdd}

* The cell read is r0c15, the one farthest from the RWL pins on the left edge and from the RBL pins
* on the top edge. Rows 1 to 15 of column 15 are written with 0 first, then row 0 with 1, through
* the write port. The other columns keep both write bit lines and their RBL at VDD.

vdd vdd 0 {vdd}
xarr wwl0 rwl0 wwl1 rwl1 wwl2 rwl2 wwl3 rwl3 wwl4 rwl4 wwl5 rwl5 wwl6 rwl6 wwl7 rwl7 wwl8 rwl8
+ wwl9 rwl9 wwl10 rwl10 wwl11 rwl11 wwl12 rwl12 wwl13 rwl13 wwl14 rwl14 wwl15 rwl15 wbl0 wblb0
+ rbl0 wbl1 wblb1 rbl1 wbl2 wblb2 rbl2 wbl3 wblb3 rbl3 wbl4 wblb4 rbl4 wbl5 wblb5 rbl5 wbl6
+ wblb6 rbl6 wbl7 wblb7 rbl7 wbl8 wblb8 rbl8 wbl9 wblb9 rbl9 wbl10 wblb10 rbl10 wbl11 wblb11
+ rbl11 wbl12 wblb12 rbl12 wbl13 wblb13 rbl13 wbl14 wblb14 rbl14 wbl15 wblb15 rbl15 vdd 0
+ sram8t_array_16x16

* write 0 into rows 1 to 15, then 1 into row 0
* Each word line has its own source. With voltage-controlled sources copying one pulse, the
* transient stopped at 0.1 ps (timestep too small on their branches) at 8 of 10 corners once
* the pull-ups were 0.155 um wide.
vwwl1 wwl1 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl2 wwl2 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl3 wwl3 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl4 wwl4 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl5 wwl5 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl6 wwl6 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl7 wwl7 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl8 wwl8 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl9 wwl9 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl10 wwl10 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl11 wwl11 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl12 wwl12 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl13 wwl13 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl14 wwl14 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl15 wwl15 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 1.2n {vdd} '1.2n+edge' 0)
vwwl0 wwl0 0 pwl(0 0 1.6n 0 '1.6n+edge' {vdd} 2.6n {vdd} '2.6n+edge' 0)
vwbl15 wbl15 0 pwl(0 0 1.4n 0 '1.4n+edge' {vdd})
vwblb15 wblb15 0 pwl(0 {vdd} 1.4n {vdd} '1.4n+edge' 0 3.0n 0 '3.0n+edge' {vdd})
vwbl0 wbl0 0 {vdd}
vwblb0 wblb0 0 {vdd}
vrbl0 rbl0 0 {vdd}
vwbl1 wbl1 0 {vdd}
vwblb1 wblb1 0 {vdd}
vrbl1 rbl1 0 {vdd}
vwbl2 wbl2 0 {vdd}
vwblb2 wblb2 0 {vdd}
vrbl2 rbl2 0 {vdd}
vwbl3 wbl3 0 {vdd}
vwblb3 wblb3 0 {vdd}
vrbl3 rbl3 0 {vdd}
vwbl4 wbl4 0 {vdd}
vwblb4 wblb4 0 {vdd}
vrbl4 rbl4 0 {vdd}
vwbl5 wbl5 0 {vdd}
vwblb5 wblb5 0 {vdd}
vrbl5 rbl5 0 {vdd}
vwbl6 wbl6 0 {vdd}
vwblb6 wblb6 0 {vdd}
vrbl6 rbl6 0 {vdd}
vwbl7 wbl7 0 {vdd}
vwblb7 wblb7 0 {vdd}
vrbl7 rbl7 0 {vdd}
vwbl8 wbl8 0 {vdd}
vwblb8 wblb8 0 {vdd}
vrbl8 rbl8 0 {vdd}
vwbl9 wbl9 0 {vdd}
vwblb9 wblb9 0 {vdd}
vrbl9 rbl9 0 {vdd}
vwbl10 wbl10 0 {vdd}
vwblb10 wblb10 0 {vdd}
vrbl10 rbl10 0 {vdd}
vwbl11 wbl11 0 {vdd}
vwblb11 wblb11 0 {vdd}
vrbl11 rbl11 0 {vdd}
vwbl12 wbl12 0 {vdd}
vwblb12 wblb12 0 {vdd}
vrbl12 rbl12 0 {vdd}
vwbl13 wbl13 0 {vdd}
vwblb13 wblb13 0 {vdd}
vrbl13 rbl13 0 {vdd}
vwbl14 wbl14 0 {vdd}
vwblb14 wblb14 0 {vdd}
vrbl14 rbl14 0 {vdd}

* word lines of the other rows stay low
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

* RBL15: PMOS precharge released at 5.0 ns, then RWL0 rises at its pin with a 50 ps edge. The
* precharge holds RBL15 for 2 ns after WBLB15 returns to VDD at 3.0 ns: on the extracted array that
* edge couples RBL15 some 80 mV above VDD, which the precharge takes about 0.25 ns to pull back.
vpre pre_n 0 pwl(0 0 5.0n 0 '5.0n+edge' {vdd})
xpre rbl15 pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
vrwl0 rwl0 0 pwl(0 0 5.3n 0 '5.3n+edge' {vdd})

* read buffer as the macro has it: an inverter skewed high, so a small droop of RBL switches it
xbufp dout rbl15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufn dout rbl15 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* KLU: Sparse 1.3 takes some 6 s a factorisation on the extracted array with its 9585 coupling
* capacitors, KLU under a millisecond (doc/arrays.md, Solver).
.option klu

.control
set num_threads=1
tran 5p 9n 0 50p

* the figure only when the write left r0c15 at 1 and r1c15 at 0, and RBL15 still holds its
* precharge as RWL0 starts to rise
meas tran q_read find v(xarr.q_r0c15) at=5.2n
meas tran q_idle find v(xarr.q_r1c15) at=5.2n
meas tran rbl_start_v find v(rbl15) at=5.3n
if q_read gt half and q_idle lt half and rbl_start_v gt ready
  meas tran delay_s trig v(rwl0) val=$&half rise=1 targ v(rbl15) val=$&half fall=1 td=5.3n
  let delay_ns = 1e9*delay_s
  print delay_ns
else
  echo no read: q_r0c15 $&q_read q_r1c15 $&q_idle, RBL15 at $&rbl_start_v V when RWL0 rises
end
.endc

.end
