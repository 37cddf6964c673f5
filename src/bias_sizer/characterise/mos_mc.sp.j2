* MOS threshold mismatch Monte Carlo: copies of each geometry, threshold voltage per instance per draw
* Placeholders: lib_line (mos mismatch .lib line), device, sign, geoms (list of (name, w_um, l_um)),
*   copies, vgs_v, vds_v, seed, draws, mc_vectors, out
{{ lib_line }}

VG g 0 DC {{ sign * vgs_v }}
VD d 0 DC {{ sign * vds_v }}
{% for name, w_um, l_um in geoms %}
{% for k in range(copies) %}
XM{{ name }}_{{ k }} d g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1 m=1
{% endfor %}
{% endfor %}

.control
{% include 'characterise/mc_loop.j2' %}
.endc
.end
