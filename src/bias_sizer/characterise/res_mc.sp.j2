* Resistor ratio mismatch Monte Carlo: pairs of equal resistors, dR/R of each pair per draw
* Placeholders: lib_line (res mismatch .lib line), device, pairs (list of (name, w_um, l_um)), v_bias_v,
*   seed, draws, mc_vectors, out
{{ lib_line }}

{% for name, w_um, l_um in pairs %}
Va{{ name }} a{{ name }} 0 DC {{ v_bias_v }}
XRa{{ name }} a{{ name }} 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u b=0 m=1
Vb{{ name }} b{{ name }} 0 DC {{ v_bias_v }}
XRb{{ name }} b{{ name }} 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u b=0 m=1
{% endfor %}

.control
{% include 'characterise/mc_loop.j2' %}
.endc
.end
