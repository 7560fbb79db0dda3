* merbit read of sram8t_cell on a {{ cells }}-cell RBL at {{ where }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}{{ "_mismatch" if seed is not none else "" }}
{%- if seed is not none %}
.option seed={{ seed }}
{%- endif %}
.temp {{ temp }}
.include sram8t_cell.spice

vsupply vdd 0 {{ vdd }}
vwwl wwl 0 0
vwbl wbl 0 {{ vdd }}
vwblb wblb 0 {{ vdd }}
vrwlidle idle 0 0
vrwl rwl 0 pulse(0 {{ vdd }} {{ rise_at }}n {{ edge }}n {{ edge }}n 1u 2u)

* the cell read holds Q = 1, the rest of the column holds Q = 0
xread wwl wbl wblb rwl rbl q0 qb0 vdd 0 sram8t_cell
{%- for k in range(1, cells) %}
xidle{{ k }} wwl wbl wblb idle rbl q{{ k }} qb{{ k }} vdd 0 sram8t_cell
{%- endfor %}

* RBL wire, lumped
cwire rbl 0 {{ "%.4g"|format(wire_ff * cells) }}f

* RBL starts precharged and floats once the transient starts
.ic v(rbl)={{ vdd }} v(q0)={{ vdd }} v(qb0)=0
{%- for k in range(1, cells) %}
+ v(q{{ k }})=0 v(qb{{ k }})={{ vdd }}
{%- endfor %}

.control
set num_threads=1
tran {{ step }}n {{ stop }}n
write read.raw v(rwl) v(rbl) v(q0)
echo "merbit_end = 1"
.endc

.end
