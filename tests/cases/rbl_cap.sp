* sram8t_array_16x16 load on RBL15 over the read swing, as the read bench loads it

* default supply for a deck run directly; signoff sets its own after the deck
.param vdd=0.8
.param iload=2u
.csparam top={0.99*vdd}
.csparam half={vdd/2}
.csparam current={iload}

* Column 15 holds the state of the read bench (r0c15 at Q = 1, the rest at Q = 0) with every word
* line low. RBL15 starts at VDD and a constant current discharges it, so the time from 0.99 VDD to
* VDD/2 gives the charge of the read swing, the capacitance C of C dV / I. The precharge device
* (off) and the read buffer stay on RBL15 as in read.sp.

vdd vdd 0 {vdd}
xarr wwl0 rwl0 wwl1 rwl1 wwl2 rwl2 wwl3 rwl3 wwl4 rwl4 wwl5 rwl5 wwl6 rwl6 wwl7 rwl7 wwl8 rwl8
+ wwl9 rwl9 wwl10 rwl10 wwl11 rwl11 wwl12 rwl12 wwl13 rwl13 wwl14 rwl14 wwl15 rwl15 wbl0 wblb0
+ rbl0 wbl1 wblb1 rbl1 wbl2 wblb2 rbl2 wbl3 wblb3 rbl3 wbl4 wblb4 rbl4 wbl5 wblb5 rbl5 wbl6
+ wblb6 rbl6 wbl7 wblb7 rbl7 wbl8 wblb8 rbl8 wbl9 wblb9 rbl9 wbl10 wblb10 rbl10 wbl11 wblb11
+ rbl11 wbl12 wblb12 rbl12 wbl13 wblb13 rbl13 wbl14 wblb14 rbl14 wbl15 wblb15 rbl15 vdd 0
+ sram8t_array_16x16

vwwl0 wwl0 0 0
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
vwwl15 wwl15 0 0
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
vwbl15 wbl15 0 {vdd}
vwblb15 wblb15 0 {vdd}

vpre pre_n 0 {vdd}
xpre rbl15 pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xbufp dout rbl15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufn dout rbl15 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
irbl rbl15 0 {iload}

.ic v(rbl15)={vdd}
.ic v(xarr.q_r0c15)={vdd} v(xarr.qb_r0c15)=0
.ic v(xarr.q_r1c15)=0 v(xarr.qb_r1c15)={vdd}
.ic v(xarr.q_r2c15)=0 v(xarr.qb_r2c15)={vdd}
.ic v(xarr.q_r3c15)=0 v(xarr.qb_r3c15)={vdd}
.ic v(xarr.q_r4c15)=0 v(xarr.qb_r4c15)={vdd}
.ic v(xarr.q_r5c15)=0 v(xarr.qb_r5c15)={vdd}
.ic v(xarr.q_r6c15)=0 v(xarr.qb_r6c15)={vdd}
.ic v(xarr.q_r7c15)=0 v(xarr.qb_r7c15)={vdd}
.ic v(xarr.q_r8c15)=0 v(xarr.qb_r8c15)={vdd}
.ic v(xarr.q_r9c15)=0 v(xarr.qb_r9c15)={vdd}
.ic v(xarr.q_r10c15)=0 v(xarr.qb_r10c15)={vdd}
.ic v(xarr.q_r11c15)=0 v(xarr.qb_r11c15)={vdd}
.ic v(xarr.q_r12c15)=0 v(xarr.qb_r12c15)={vdd}
.ic v(xarr.q_r13c15)=0 v(xarr.qb_r13c15)={vdd}
.ic v(xarr.q_r14c15)=0 v(xarr.qb_r14c15)={vdd}
.ic v(xarr.q_r15c15)=0 v(xarr.qb_r15c15)={vdd}

* KLU: Sparse 1.3 takes some 6 s a factorisation on the extracted array with its 9585 coupling
* capacitors, KLU under a millisecond (doc/arrays.md, Solver).
.option klu

.control
set num_threads=1
tran 5p 10n 0 20p
meas tran swing_s trig v(rbl15) val=$&top fall=1 targ v(rbl15) val=$&half fall=1
let rbl_ff = 1e15*current*swing_s/(top - half)
print rbl_ff
.endc

.end
