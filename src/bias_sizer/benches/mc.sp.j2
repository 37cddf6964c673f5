{#- mc: fixed-seed mismatch Monte Carlo, one ngspice process, one table per run.
Placeholders: title, lib_lines (mismatch sections), dut_file, temp_c, vdd_v, vsnk_v, vsrc_v, seed, n_runs.
`setseed` then `reset` gives repeatable draws (kit-notes); each reset re-draws.
Writes mc_1.txt .. mc_<n_runs>.txt (ports, one op point each) and mcn_<k>.txt (every node,
for the loop-error check). -#}
{% import 'benches/_common.sp.j2' as c %}
{{ c.header(title, lib_lines, dut_file, temp_c, nodeset, solver) }}
{{ c.dut('DC %s' % vdd_v, vsnk_v, vsrc_v, trim=trim) }}
.control
set wr_vecnames
set wr_singlescale
setseed {{ seed }}
let run = 1
repeat {{ n_runs }}
  reset
  op
  set fn = mc_{$&run}.txt
  wrdata $fn {{ c.port_vecs() }}
  set fn = mcn_{$&run}.txt
  wrdata $fn all
  let run = run + 1
end
.endc
.end
