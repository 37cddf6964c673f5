{#- psrr: AC source of 1 V on VDD; Vref transfer from supply (PSRR = -20 log10 |vref|).
Placeholders: title, lib_lines, dut_file, nodeset, temp_c, vdd_v, vsnk_v, vsrc_v, f_start_hz, f_stop_hz, points_per_dec.
Writes psrr.txt (frequency, complex v(vref)). -#}
{% import 'benches/_common.sp.j2' as c %}
{{ c.header(title, lib_lines, dut_file, temp_c, nodeset, solver) }}
{{ c.dut('DC %s AC 1' % vdd_v, vsnk_v, vsrc_v, trim=trim) }}
.control
set wr_vecnames
set wr_singlescale
ac dec {{ points_per_dec }} {{ f_start_hz }} {{ f_stop_hz }}
wrdata psrr.txt v(vref)
.endc
.end
