{#- rout: DC sweep of each output pin's voltage in turn (others held at their DC value).
Placeholders: title, lib_lines, dut_file, nodeset, temp_c, vdd_v, vsnk_v, vsrc_v, v_step_v,
sweeps: list of dicts {src: 'VSNK1', start: 0.35, stop: 1.2}.
Writes rout_<src>.txt (swept voltage, port currents) per output. -#}
{% import 'benches/_common.sp.j2' as c %}
{{ c.header(title, lib_lines, dut_file, temp_c, nodeset) }}
{{ c.dut('DC %s' % vdd_v, vsnk_v, vsrc_v) }}
.control
set wr_vecnames
set wr_singlescale
{% for s in sweeps %}
dc {{ s.src }} {{ s.start }} {{ s.stop }} {{ v_step_v }}
wrdata rout_{{ s.src | lower }}.txt {{ c.port_vecs() }}
{% endfor %}
.endc
.end
