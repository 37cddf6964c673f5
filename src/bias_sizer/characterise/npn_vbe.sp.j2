* npn13G2 VBE(T) and dVBE(T) sweep (forced collector current, VCB = 0 held by an ideal buffer)
* Placeholders: lib_line (corner .lib line), currents_a (list of unit collector currents, A),
*   ratios (list of n for dVBE), ic_dvbe_a (current per branch for dVBE, A),
*   t_start_c, t_stop_c, t_step_c, out (wrdata file name)
{{ lib_line }}

* VBE(IC) of one Nx=1 unit: the current source forces IC, E* holds the base at the collector voltage
{% for ic in currents_a %}
I{{ loop.index }} 0 c{{ loop.index }} DC {{ ic }}
E{{ loop.index }} b{{ loop.index }} 0 c{{ loop.index }} 0 1
XQ{{ loop.index }} c{{ loop.index }} b{{ loop.index }} 0 0 npn13G2 Nx=1
{% endfor %}

* dVBE: one reference unit at ic_dvbe_a against n separate Nx=1 units sharing ic_dvbe_a (density ratio n)
Iref 0 cref DC {{ ic_dvbe_a }}
Eref bref 0 cref 0 1
XQref cref bref 0 0 npn13G2 Nx=1
{% for n in ratios %}
In{{ n }} 0 cn{{ n }} DC {{ ic_dvbe_a }}
En{{ n }} bn{{ n }} 0 cn{{ n }} 0 1
{% for k in range(n) %}
XQn{{ n }}_{{ k }} cn{{ n }} bn{{ n }} 0 0 npn13G2 Nx=1
{% endfor %}
{% endfor %}

.control
set wr_vecnames
set wr_singlescale
dc temp {{ t_start_c }} {{ t_stop_c }} {{ t_step_c }}
{% for ic in currents_a %}
let vbe{{ loop.index }} = v(b{{ loop.index }})
{% endfor %}
{% for n in ratios %}
let dvbe{{ n }} = v(bref) - v(bn{{ n }})
{% endfor %}
wrdata {{ out }}{% for ic in currents_a %} vbe{{ loop.index }}{% endfor %}{% for n in ratios %} dvbe{{ n }}{% endfor %}

.endc
.end
