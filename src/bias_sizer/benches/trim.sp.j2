{#- trim: the trim procedure's code sweeps (issue 15) at one corner, at the trim point (27 C, nominal
supply). Each DAC in turn steps through every code with the other at its default code: one operating
point per code, continued from the previous code's.
Placeholders: title, lib_lines, dut_file, nodeset, solver, temp_c, vdd_v, vsnk_v, vsrc_v,
  trim   (list of (net, bit): every bit at 0 here, each source from its net to ground)
  dacs   list of {name ('trimi'), nets (bit nets, LSB first), codes (count), default (code)}
Writes <dac>_<code>.txt (the port vectors, plus the current generator's reference and Vset). -#}
{% import 'benches/_common.sp.j2' as c %}
{% macro set_code(dac, code) -%}
{% for net in dac.nets %}
alter v{{ net }} dc = {{ vdd_v if (code // (2 ** loop.index0)) % 2 else 0 }}
{% endfor %}
{%- endmacro %}
{{ c.header(title, lib_lines, dut_file, temp_c, nodeset, solver) }}
{{ c.dut('DC %s' % vdd_v, vsnk_v, vsrc_v, trim=trim) }}
.control
set wr_vecnames
set wr_singlescale
{% for dac in dacs %}
{{ set_code(dac, dac.default) }}
{% endfor %}
{% for dac in dacs %}
{% for code in range(dac.codes) %}
{{ set_code(dac, code) }}
op
wrdata {{ dac.name }}_{{ code }}.txt {{ c.port_vecs() }} v(xdut.vset) v(xdut.vitap)
{% endfor %}
{{ set_code(dac, dac.default) }}
{% endfor %}
.endc
.end
