{#- startup: supply ramp from 0 V (zero state: every port at 0 V, transient with UIC), optional
power-down phase.
Placeholders: title, lib_lines, dut_file, temp_c, vdd_v, vsnk_v, vsrc_v, ramp_s, t_stop_s, t_max_s,
pd_high_until_s (0 = PD low throughout; else PD is high from 0 to that time, then released with
1 ns edge), nodeset_zero (bool: also a DC op with every port nodeset to 0 V, written to op.txt).
Writes startup.txt (time, Vref, port currents) and, with nodeset_zero, op.txt. -#}
{% import 'benches/_common.sp.j2' as c %}
{{ c.header(title, lib_lines, dut_file, temp_c, {}, solver) }}
{% if pd_high_until_s > 0 %}
{% set pd = 'DC 0 PWL(0 0 %g %s %g %s %g 0)' % (ramp_s, vdd_v, pd_high_until_s, vdd_v, pd_high_until_s + 1e-9) %}
{% else %}
{% set pd = 'DC 0' %}
{% endif %}
{{ c.dut('DC %s PWL(0 0 %g %s)' % (vdd_v, ramp_s, vdd_v), vsnk_v, vsrc_v, pd, 'DC %%s PWL(0 0 %g %%s)' % ramp_s, trim=trim) }}
.ic v(vref)=0 v(vdd)=0
{% if nodeset_zero %}
.nodeset v(vref)=0
{% endif %}
.control
set wr_vecnames
set wr_singlescale
{% if nodeset_zero %}
op
wrdata op.txt {{ c.port_vecs() }}
{% endif %}
tran {{ t_max_s / 10 }} {{ t_stop_s }} 0 {{ t_max_s }} uic
wrdata startup.txt {{ c.port_vecs() }}
.endc
.end
