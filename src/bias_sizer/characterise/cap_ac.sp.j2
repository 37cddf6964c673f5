* cap_cmim capacitance: each instance driven by its own 1 V AC source, C = Im(I) / (2 pi f)
* Placeholders: lib_line (cap corner .lib line), geoms (list of (w_um, l_um)), f_hz, out
{{ lib_line }}

{% for w_um, l_um in geoms %}
V{{ loop.index }} a{{ loop.index }} 0 DC 0 AC 1
XC{{ loop.index }} a{{ loop.index }} 0 cap_cmim w={{ w_um }}u l={{ l_um }}u
{% endfor %}

.control
set wr_vecnames
set wr_singlescale
ac lin 1 {{ f_hz }} {{ f_hz }}
{% for g in geoms %}
let c{{ loop.index }} = -imag(i(v{{ loop.index }})) / (2 * pi * {{ f_hz }})
{% endfor %}
wrdata {{ out }}{% for g in geoms %} c{{ loop.index }}{% endfor %}

.endc
.end
