* merbit hold, disturb and write of sram8t_cell at {{ where }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}{{ "_mismatch" if seed is not none else "" }}
{%- if seed is not none %}
.option seed={{ seed }}
{%- endif %}
.temp {{ temp }}
.include sram8t_cell.spice
.param held=1

* lines of a cell in hold, WWL raised for the disturb butterfly and the write sweeps
vsupply vdd 0 {{ vdd }}
vwwl wwl 0 0
vwbl wbl 0 {{ vdd }}
vwblb wblb 0 {{ vdd }}
vrwl rwl 0 0
vrbl rbl 0 {{ vdd }}
xcell wwl wbl wblb rwl rbl q qb vdd 0 sram8t_cell

* Each storage node can be driven by its own source through a resistor that
* is switched from open to short, so both butterfly curves come from this one
* cell and its mismatch sample.
vdriveq dq 0 0
rdriveq dq q {{ open }}
vdriveqb dqb 0 0
rdriveqb dqb qb {{ open }}

.nodeset v(q)={held*{{ vdd }}} v(qb)={(1 - held)*{{ vdd }}}

.control
set num_threads=1

* butterfly, Q driven
alter rdriveq = {{ short }}
dc vdriveq 0 {{ vdd }} {{ butterfly_step }}
write butterfly_q.raw v(q) v(qb)

* butterfly, QB driven
alter rdriveq = {{ open }}
alter rdriveqb = {{ short }}
dc vdriveqb 0 {{ vdd }} {{ butterfly_step }}
write butterfly_qb.raw v(q) v(qb)

* disturb butterfly, WWL high and both write bit lines high, QB driven first
alter vwwl dc = {{ vdd }}
dc vdriveqb 0 {{ vdd }} {{ butterfly_step }}
write disturb_qb.raw v(q) v(qb)

* disturb butterfly, Q driven
alter rdriveqb = {{ open }}
alter rdriveq = {{ short }}
dc vdriveq 0 {{ vdd }} {{ butterfly_step }}
write disturb_q.raw v(q) v(qb)

* write 0 into Q = 1
alter rdriveq = {{ open }}
dc vwbl {{ vdd }} {{ low }} -{{ write_step }}
write write0.raw v(wbl) v(q) v(qb)

* write 1 into Q = 0; reset keeps the mismatch sample but drops the alters
alterparam held=0
reset
alter vwwl dc = {{ vdd }}
dc vwblb {{ vdd }} {{ low }} -{{ write_step }}
write write1.raw v(wblb) v(q) v(qb)

echo "merbit_end = 1"
.endc

.end
