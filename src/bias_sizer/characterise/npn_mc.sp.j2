* npn13G2 mismatch Monte Carlo: VBE difference of two sides made of separate units (Nx = nx each)
* Placeholders: lib_line (hbt mismatch .lib line), seed, draws, ic_a (current per side, A),
*   pairs (list of (name, units_a, units_b, nx)), out
{{ lib_line }}

{% for name, ua, ub, nx in pairs %}
Ia{{ name }} 0 ca{{ name }} DC {{ ic_a }}
Ea{{ name }} ba{{ name }} 0 ca{{ name }} 0 1
{% for k in range(ua) %}
XQa{{ name }}_{{ k }} ca{{ name }} ba{{ name }} 0 0 npn13G2 Nx={{ nx }}
{% endfor %}
Ib{{ name }} 0 cb{{ name }} DC {{ ic_a * ub / ua }}
Eb{{ name }} bb{{ name }} 0 cb{{ name }} 0 1
{% for k in range(ub) %}
XQb{{ name }}_{{ k }} cb{{ name }} bb{{ name }} 0 0 npn13G2 Nx={{ nx }}
{% endfor %}
{% endfor %}

.control
{% include 'characterise/mc_loop.j2' %}
.endc
.end
