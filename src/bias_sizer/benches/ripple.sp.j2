{#- ripple: square ripple on VDD (edges t_edge_s) at f_hz, transient.
Placeholders: title, lib_lines, dut_file, nodeset, temp_c, vdd_v, vsnk_v, vsrc_v, ripple_v (peak-peak),
f_hz, t_edge_s, t_stop_s, t_step_s, t_max_s.
Writes ripple.txt (time, Vref, port currents). -#}
{% import 'benches/_common.sp.j2' as c %}
{% set period = 1.0 / f_hz %}
{% set vlo = vdd_v - ripple_v / 2 %}
{% set vhi = vdd_v + ripple_v / 2 %}
{{ c.header(title, lib_lines, dut_file, temp_c, nodeset, solver) }}
{{ c.dut('PULSE(%g %g %g %g %g %g %g)' % (vlo, vhi, period / 4, t_edge_s, t_edge_s, period / 2 - t_edge_s, period), vsnk_v, vsrc_v, trim=trim) }}
.control
set wr_vecnames
set wr_singlescale
tran {{ t_step_s }} {{ t_stop_s }} 0 {{ t_max_s }}
wrdata ripple.txt {{ c.port_vecs() }}
.endc
.end
