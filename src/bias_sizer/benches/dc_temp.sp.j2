{#- dc_temp: DC temperature sweep at one supply.
Placeholders: title, lib_lines, dut_file, nodeset, vdd_v, vsnk_v, vsrc_v, t_start_c, t_stop_c, t_step_c.
Writes ports.txt (temp-sweep, Vref, port currents) and nodes.txt (every saved node, for the
npn13G2 junction voltages; internal names appear as xdut.<path>.<node>). -#}
{% import 'benches/_common.sp.j2' as c %}
{{ c.header(title, lib_lines, dut_file, t_start_c, nodeset) }}
{{ c.dut('DC %s' % vdd_v, vsnk_v, vsrc_v) }}
.control
set wr_vecnames
set wr_singlescale
save all
dc temp {{ t_start_c }} {{ t_stop_c }} {{ t_step_c }}
wrdata ports.txt {{ c.port_vecs() }}
wrdata nodes.txt all
.endc
.end
