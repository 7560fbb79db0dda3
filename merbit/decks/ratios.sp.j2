* merbit device currents for the write ratio and the read stack at {{ where }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

vsupply vdd 0 {{ vdd }}
{%- if candidates %}

* far inverters T5/T6 with input and output tied, so each sits at its V_M; a unity
* buffer carries V_M to the drains of T1 and T3 without loading the inverter
{%- for inverter in inverters %}
xt5_{{ loop.index0 }} vm{{ loop.index0 }} vm{{ loop.index0 }} vdd vdd sg13_lv_pmos w={{ inverter.pull_up_w }}u l={{ inverter.pull_up_l }}u
xt6_{{ loop.index0 }} vm{{ loop.index0 }} vm{{ loop.index0 }} 0 0 sg13_lv_nmos w={{ inverter.pull_down_w }}u l={{ inverter.pull_down_l }}u
eq{{ loop.index0 }} q{{ loop.index0 }} 0 vm{{ loop.index0 }} 0 1
{%- endfor %}

* pull-up T3 fully on, drain at V_M
{%- for inverter in inverters %}
vt3_{{ loop.index0 }} q{{ loop.index0 }} d3_{{ loop.index0 }} 0
xt3_{{ loop.index0 }} d3_{{ loop.index0 }} 0 vdd vdd sg13_lv_pmos w={{ inverter.pull_up_w }}u l={{ inverter.pull_up_l }}u
{%- endfor %}

* access T1 candidates, drain at V_M and source on the swept WBL
vwbl wbl 0 0
{%- for candidate in candidates %}
vt1_{{ loop.index0 }} q{{ candidate.inverter }} d1_{{ loop.index0 }} 0
xt1_{{ loop.index0 }} d1_{{ loop.index0 }} vdd wbl 0 sg13_lv_nmos w={{ candidate.w }}u l={{ candidate.l }}u
{%- endfor %}
{%- endif %}
{%- if stacks %}

* read stacks T8-T7 with RWL and Q at VDD, RBL swept
vrbl rbl 0 {{ vdd }}
{%- for stack in stacks %}
vread{{ loop.index0 }} rbl rbl{{ loop.index0 }} 0
xt8_{{ loop.index0 }} rbl{{ loop.index0 }} vdd rn{{ loop.index0 }} 0 sg13_lv_nmos w={{ stack.w }}u l={{ stack.l }}u
xt7_{{ loop.index0 }} rn{{ loop.index0 }} vdd 0 0 sg13_lv_nmos w={{ stack.w }}u l={{ stack.l }}u
{%- endfor %}

* idle stacks with RWL and Q low, RBL ramped from 0 to VDD
vramp ramp 0 pwl(0 0 {{ ramp }}n {{ vdd }})
{%- for stack in stacks %}
vidle{{ loop.index0 }} ramp idle{{ loop.index0 }} 0
xt8i_{{ loop.index0 }} idle{{ loop.index0 }} 0 rni{{ loop.index0 }} 0 sg13_lv_nmos w={{ stack.w }}u l={{ stack.l }}u
xt7i_{{ loop.index0 }} rni{{ loop.index0 }} 0 0 0 sg13_lv_nmos w={{ stack.w }}u l={{ stack.l }}u
{%- endfor %}
{%- endif %}

.control
set num_threads=1
{%- if candidates %}

* T1 and T3 currents over WBL
{%- for inverter in inverters %}
save v(vm{{ loop.index0 }}) vt3_{{ loop.index0 }}#branch
{%- endfor %}
{%- for candidate in candidates %}
save vt1_{{ loop.index0 }}#branch
{%- endfor %}
dc vwbl {{ wbl_low }} {{ wbl_high }} {{ wbl_step }}
write ratios_write.raw
{%- endif %}
{%- if stacks %}

* stack current over the RBL swing; saves add up, so delete all clears those of the sweep above
delete all
{%- for stack in stacks %}
save vread{{ loop.index0 }}#branch
{%- endfor %}
dc vrbl {{ vdd }} {{ rbl_low }} -{{ rbl_step }}
write ratios_stack.raw

* idle load
delete all
{%- for stack in stacks %}
save vidle{{ loop.index0 }}#branch
{%- endfor %}
tran {{ tran_step }}n {{ ramp }}n
write ratios_load.raw
{%- endif %}

echo "merbit_end = 1"
.endc

.end
