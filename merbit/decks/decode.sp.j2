* {{ title }}
{%- if models %}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}
.include sram8t_dec4to16.spice
{%- endif %}
.param vdd={{ vdd }}
* KLU gives the same figures as the default solver here in a third of the time
.option klu

* decoder and read-line supplies apart, so that the energy is the decoder's alone
vdd vdd 0 {vdd}
vrwl vrwl 0 {vdd}
vdrive drive 0 {vdd}
vbit bit 0 {vdd}

* address pins driven by inverters of {{ drivers.address.n }}/{{ drivers.address.p }} um and the enables by inverters
* of {{ drivers.enable.n }}/{{ drivers.enable.p }} um, from sources of the complement
{%- for pin, points, driver in sources %}
vs_{{ pin }} s_{{ pin }} 0 pwl({{ points }})
xd_{{ pin }}_p {{ pin }} s_{{ pin }} drive drive sg13_lv_pmos w={{ driver.p }}u l={{ driver.l }}u ng={{ driver.fingers_p }}
xd_{{ pin }}_n {{ pin }} s_{{ pin }} 0 0 sg13_lv_nmos w={{ driver.n }}u l={{ driver.l }}u ng={{ driver.fingers_n }}
{%- endfor %}

xdec a0 a1 a2 a3 we re {{ lines | join(" ") }} vdd 0 vrwl sram8t_dec4to16
{%- if load == "array" %}

* the 16x16 as load, its bit lines held at VDD
xarray {{ lines | join(" ") }}{% for c in range(16) %} bit bit bit{% endfor %} bit 0 sram8t_array_16x16
{%- else %}

* each line's wiring from the extracted 16x16 (to the still nets, and to the other lines)
{%- for line, farads in ground %}
cg_{{ line }} {{ line }} 0 {{ "%.4f" | format(farads) }}f
{%- endfor %}
{%- for a, b, farads in coupling %}
cc_{{ a }}_{{ b }} {{ a }} {{ b }} {{ "%.4f" | format(farads) }}f
{%- endfor %}

* gates of the 18 cells on each line: each cell has one access device over a low node and one over
* a high one, and the read devices are taken half with the source low and half with it high
{%- for line, gates in loads %}
{%- for name, source, w, l, fingers in gates %}
xg_{{ line }}_{{ name }} bit {{ line }} {{ source }} 0 sg13_lv_nmos w={{ w }}u l={{ l }}u ng={{ fingers }}
{%- endfor %}
{%- endfor %}
{%- endif %}

.control
set num_threads=1
save v(a0) v(a1) v(a2) v(a3) v(we) v(re){% for line in lines %} v({{ line }}){% endfor %} i(vdd) i(vrwl)
tran {{ step }}n {{ stop }}n 0 {{ max_step }}n
write decode.raw v(a0) v(a1) v(a2) v(a3) v(we) v(re){% for line in lines %} v({{ line }}){% endfor %} i(vdd) i(vrwl)
{%- if models %}
echo "merbit_end = 1"
{%- endif %}
.endc

.end
