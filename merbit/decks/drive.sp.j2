* merbit drive currents and the unit inverter's input charge at {{ where }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

vsupply vdd 0 {{ vdd }}
vhalf half 0 {{ half }}

* 1 um devices: fully on, on at half the drain voltage, and half on at the full drain voltage
vn_on dn_on 0 {{ vdd }}
xn_on dn_on vdd 0 0 sg13_lv_nmos w=1u l={{ length }}u ng=1
vn_high dn_high 0 {{ half }}
xn_high dn_high vdd 0 0 sg13_lv_nmos w=1u l={{ length }}u ng=1
vn_low dn_low 0 {{ vdd }}
xn_low dn_low half 0 0 sg13_lv_nmos w=1u l={{ length }}u ng=1
vp_on dp_on 0 0
xp_on dp_on 0 vdd vdd sg13_lv_pmos w=1u l={{ length }}u ng=1
vp_high dp_high 0 {{ half }}
xp_high dp_high 0 vdd vdd sg13_lv_pmos w=1u l={{ length }}u ng=1
vp_low dp_low 0 0
xp_low dp_low half vdd vdd sg13_lv_pmos w=1u l={{ length }}u ng=1

* unit inverter with its input ramped through a meter, output free
vramp ramp 0 pwl(0 0 {{ ramp_start }}n 0 {{ ramp_end }}n {{ vdd }})
vmeter ramp in 0
xinv_p out in vdd vdd sg13_lv_pmos w={{ unit_p }}u l={{ length }}u ng=1
xinv_n out in 0 0 sg13_lv_nmos w={{ unit_n }}u l={{ length }}u ng=1

.control
set num_threads=1
op
let merbit_n_on = -i(vn_on)
let merbit_n_high = -i(vn_high)
let merbit_n_low = -i(vn_low)
let merbit_p_on = i(vp_on)
let merbit_p_high = i(vp_high)
let merbit_p_low = i(vp_low)
print merbit_n_on merbit_n_high merbit_n_low merbit_p_on merbit_p_high merbit_p_low
tran {{ step }}n {{ stop }}n
write drive.raw i(vmeter)
echo "merbit_end = 1"
.endc

.end
