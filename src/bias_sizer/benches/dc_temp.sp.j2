{#- dc_temp: DC temperature sweep at one supply.
Placeholders: title, lib_lines, dut_file, nodeset, vdd_v, vsnk_v, vsrc_v, t_start_c, t_stop_c, t_step_c,
temps_c (list: one fresh op per temperature instead of the sweeps; ports_<k>.txt, nodes_<k>.txt),
vsnk_comp_v, vsrc_comp_v (the outputs at their compliance limit: comp_<k>.txt after each op, comp.txt
after the sweeps, a hot-to-cold sweep continued from the validated cold-to-hot sweep's end).
Sweeps hot to cold first (ports.txt, nodes.txt: every saved node, for the npn13G2 junction
voltages; internal names appear as xdut.<path>.<node>), then cold to hot again (ports_up.txt): a
sweep that carries a not-quite-converged point along (seen: an extracted core stepping from -10 C
stayed 22 mV low up to 100 C while a fresh op and the opposite sweep agreed) shows as a
disagreement of the two directions, which the measurement refuses. -#}
{% import 'benches/_common.sp.j2' as c %}
{% macro outputs_at(v_snk, v_src) -%}
{% for n in c.SINKS %}
alter v{{ n[1:] }} dc = {{ v_snk }}
{% endfor %}
{% for n in c.SOURCES %}
alter v{{ n[1:] }} dc = {{ v_src }}
{% endfor %}
{%- endmacro %}
{{ c.header(title, lib_lines, dut_file, t_stop_c, nodeset, solver) }}
{{ c.dut('DC %s' % vdd_v, vsnk_v, vsrc_v, trim=trim) }}
.control
set wr_vecnames
set wr_singlescale
save all
{% if temps_c %}
{% for t in temps_c %}
option temp = {{ t }}
op
wrdata ports_{{ loop.index0 }}.txt {{ c.port_vecs() }}
wrdata nodes_{{ loop.index0 }}.txt all
{{ outputs_at(vsnk_comp_v, vsrc_comp_v) }}
op
wrdata comp_{{ loop.index0 }}.txt {{ c.port_vecs() }}
{{ outputs_at(vsnk_v, vsrc_v) }}
{% endfor %}
{% else %}
dc temp {{ t_stop_c }} {{ t_start_c }} {{ -t_step_c }}
wrdata ports.txt {{ c.port_vecs() }}
wrdata nodes.txt all
dc temp {{ t_start_c }} {{ t_stop_c }} {{ t_step_c }}
wrdata ports_up.txt {{ c.port_vecs() }}
{{ outputs_at(vsnk_comp_v, vsrc_comp_v) }}
dc temp {{ t_stop_c }} {{ t_start_c }} {{ -t_step_c }}
wrdata comp.txt {{ c.port_vecs() }}
{% endif %}
.endc
.end
