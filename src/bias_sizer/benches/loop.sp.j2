{#- loop: Tian/Middlebrook loop-gain probe at the DUT's 0 V series sources.
Placeholders: title, lib_lines, dut_file, nodeset, temp_c, vdd_v, vsnk_v, vsrc_v, f_start_hz, f_stop_hz,
points_per_dec, probes: list of dicts {name: 'vloop_bg', vsrc: 'v.xdut.vloop_bg' (hierarchical
source name), node: 'xdut.n' (flattened name of the node at the probe's + side)}.
For each probe two AC runs: voltage injection (probe source AC 1) and current injection (AC 1 A
from ground into the probe's + node). A top-level element may name a flattened subcircuit node
(xdut.<node>), which is how the current is injected without touching the DUT.
Writes <name>_v.txt and <name>_i.txt (frequency, V(node), I(probe source)). -#}
{% import 'benches/_common.sp.j2' as c %}
{{ c.header(title, lib_lines, dut_file, temp_c, nodeset, solver) }}
{{ c.dut('DC %s' % vdd_v, vsnk_v, vsrc_v, trim=trim) }}
{% for p in probes %}
I{{ p.name }} 0 {{ p.node }} DC 0 AC 0
{% endfor %}
.control
set wr_vecnames
set wr_singlescale
{% for p in probes %}
alter @{{ p.vsrc }}[acmag] = 1
ac dec {{ points_per_dec }} {{ f_start_hz }} {{ f_stop_hz }}
wrdata {{ p.name }}_v.txt v({{ p.node }}) i({{ p.vsrc }})
alter @{{ p.vsrc }}[acmag] = 0
alter @i{{ p.name }}[acmag] = 1
ac dec {{ points_per_dec }} {{ f_start_hz }} {{ f_stop_hz }}
wrdata {{ p.name }}_i.txt v({{ p.node }}) i({{ p.vsrc }})
alter @i{{ p.name }}[acmag] = 0
{% endfor %}
.endc
.end
