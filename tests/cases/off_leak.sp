* sram8t_cell devices in hold, each alone at its bias in a cell holding Q = 1 or Q = 0

* default supply for a deck run directly
.param vdd=1.2

* sizes as the schematic cell has them, without drawn diffusions
.param t1_w=0.3u t1_l=0.14u t2_w=0.3u t2_l=0.14u
.param t3_w=0.155u t3_l=0.13u t4_w=0.3u t4_l=0.13u
.param t5_w=0.155u t5_l=0.13u t6_w=0.3u t6_l=0.13u
.param t7_w=0.3u t7_l=0.13u t8_w=0.3u t8_l=0.13u

* A device that conducts has no voltage across its channel and draws gate current alone: its
* source feeds the gate of an NMOS, the channel and well of a PMOS.

* access devices: off with bit line at VDD over a low node, idle with both sides high
vt1off t1off 0 {vdd}
xt1off t1off 0 0 0 sg13_lv_nmos w={t1_w} l={t1_l} ng=1
vt1idle t1idle 0 {vdd}
xt1idle t1idle 0 t1idle 0 sg13_lv_nmos w={t1_w} l={t1_l} ng=1
vt2off t2off 0 {vdd}
xt2off t2off 0 0 0 sg13_lv_nmos w={t2_w} l={t2_l} ng=1
vt2idle t2idle 0 {vdd}
xt2idle t2idle 0 t2idle 0 sg13_lv_nmos w={t2_w} l={t2_l} ng=1

* pull-ups: off over a low node, on over a high one
vt3off t3off 0 {vdd}
xt3off 0 t3off t3off t3off sg13_lv_pmos w={t3_w} l={t3_l} ng=1
vt3on t3on 0 {vdd}
xt3on t3on 0 t3on t3on sg13_lv_pmos w={t3_w} l={t3_l} ng=1
vt5off t5off 0 {vdd}
xt5off 0 t5off t5off t5off sg13_lv_pmos w={t5_w} l={t5_l} ng=1
vt5on t5on 0 {vdd}
xt5on t5on 0 t5on t5on sg13_lv_pmos w={t5_w} l={t5_l} ng=1

* pull-downs: off under a high node, on under a low one
vt4off t4off 0 {vdd}
xt4off t4off 0 0 0 sg13_lv_nmos w={t4_w} l={t4_l} ng=1
vt4on t4on 0 {vdd}
xt4on 0 t4on 0 0 sg13_lv_nmos w={t4_w} l={t4_l} ng=1
vt6off t6off 0 {vdd}
xt6off t6off 0 0 0 sg13_lv_nmos w={t6_w} l={t6_l} ng=1
vt6on t6on 0 {vdd}
xt6on 0 t6on 0 0 sg13_lv_nmos w={t6_w} l={t6_l} ng=1

* read port of a cell holding 1: T7 on, T8 off between RBL and a grounded RN
vt7on t7on 0 {vdd}
xt7on 0 t7on 0 0 sg13_lv_nmos w={t7_w} l={t7_l} ng=1
vt8off t8off 0 {vdd}
xt8off t8off 0 0 0 sg13_lv_nmos w={t8_w} l={t8_l} ng=1

.control
set num_threads=1
op
let t1_off_pa = -1e12*i(vt1off)
let t1_idle_pa = -1e12*i(vt1idle)
let t2_off_pa = -1e12*i(vt2off)
let t2_idle_pa = -1e12*i(vt2idle)
let t3_off_pa = -1e12*i(vt3off)
let t3_on_pa = -1e12*i(vt3on)
let t4_off_pa = -1e12*i(vt4off)
let t4_on_pa = -1e12*i(vt4on)
let t5_off_pa = -1e12*i(vt5off)
let t5_on_pa = -1e12*i(vt5on)
let t6_off_pa = -1e12*i(vt6off)
let t6_on_pa = -1e12*i(vt6on)
let t7_on_pa = -1e12*i(vt7on)
let t8_off_pa = -1e12*i(vt8off)
print t1_off_pa t1_idle_pa t2_off_pa t2_idle_pa t3_off_pa t3_on_pa t4_off_pa
print t4_on_pa t5_off_pa t5_on_pa t6_off_pa t6_on_pa t7_on_pa t8_off_pa
.endc

.end
