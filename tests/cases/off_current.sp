* single sg13_lv_nmos 0.30/0.13 off, drain current at VGS = 0 and VDS = VDD

* default supply for a deck run directly
.param vdd=0.8

* drain diffusion as extracted for T8 on the RBL side
vd d 0 {vdd}
vg g 0 0
xoff d g 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p pd=1.28u as=27f ps=0.48u

.control
op
let off_na = -1e9*i(vd)
print off_na
.endc

.end
