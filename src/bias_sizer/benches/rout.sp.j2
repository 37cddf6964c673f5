{#- rout: DC sweep of each output pin's voltage in turn (others held at their DC value).
Placeholders: title, lib_lines, dut_file, nodeset, temp_c, vdd_v, vsnk_v, vsrc_v, v_step_v,
sweeps: list of dicts {src: 'VSNK1', start: 0.35, stop: 1.2, hold: 0.6}.
Each output starts from a fresh circuit (`reset`) at its held value, is swept down to start
(rout_<src>_down.txt), then from start to stop (rout_<src>.txt: swept voltage, port currents); the
measurement requires the two directions to agree. Without the reset, a dc analysis started from the
previous sweep's end state landed on Imaster 94 uA, then 46.5 uA for the whole sweep (ff/bcs/bcs,
27 C, 1.2 V; a fresh op gives 55 uA). -#}
{% import 'benches/_common.sp.j2' as c %}
{{ c.header(title, lib_lines, dut_file, temp_c, nodeset, solver) }}
{{ c.dut('DC %s' % vdd_v, vsnk_v, vsrc_v, trim=trim) }}
.control
set wr_vecnames
set wr_singlescale
{% for s in sweeps %}
reset
dc {{ s.src }} {{ s.hold }} {{ s.start }} {{ -v_step_v }}
wrdata rout_{{ s.src | lower }}_down.txt {{ c.port_vecs() }}
dc {{ s.src }} {{ s.start }} {{ s.stop }} {{ v_step_v }}
wrdata rout_{{ s.src | lower }}.txt {{ c.port_vecs() }}
{% endfor %}
.endc
.end
