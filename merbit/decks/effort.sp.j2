* merbit logical effort of {{ gate }} driving {{ fanout }} at {{ where }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

vsupply vdd 0 {{ vdd }}
{%- if shape %}
vin in 0 pulse(0 {{ vdd }} {{ start }}n {{ edge }}n {{ edge }}n {{ width }}n {{ period }}n)

* shaping stage, loaded by the gate under test as a unit inverter by four of its own size
xshape_p a in vdd vdd sg13_lv_pmos w={{ shape.p }}u l={{ length }}u ng={{ shape.fingers_p }}
xshape_n a in 0 0 sg13_lv_nmos w={{ shape.n }}u l={{ length }}u ng={{ shape.fingers_n }}
{%- else %}
* a step at the input, for the C dV / I comparison
vin a 0 pulse({{ vdd }} 0 {{ start }}n {{ edge }}n {{ edge }}n {{ width }}n {{ period }}n)
{%- endif %}

* gate under test; the other inputs sit at their non-controlling level
{%- for d, g, s, b, model, w, ng in dut %}
xdut{{ loop.index0 }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ w }}u l={{ length }}u ng={{ ng }}
{%- endfor %}

* load inverter and the inverter it drives in turn
xload_p b y vdd vdd sg13_lv_pmos w={{ load.p }}u l={{ length }}u ng={{ load.fingers_p }}
xload_n b y 0 0 sg13_lv_nmos w={{ load.n }}u l={{ length }}u ng={{ load.fingers_n }}
xnext_p c b vdd vdd sg13_lv_pmos w={{ load.p }}u l={{ length }}u ng={{ load.fingers_p }}
xnext_n c b 0 0 sg13_lv_nmos w={{ load.n }}u l={{ length }}u ng={{ load.fingers_n }}

.control
set num_threads=1
tran {{ step }}n {{ stop }}n
write effort.raw v(a) v(y)
echo "merbit_end = 1"
.endc

.end
