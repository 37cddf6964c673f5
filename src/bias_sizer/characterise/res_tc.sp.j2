* Resistor R(T) sweep: each instance biased by its own voltage source, R = V / I
* Placeholders: lib_line, device (rppd|rhigh|rsil), geoms (list of (w_um, l_um)), v_bias_v,
*   t_start_c, t_stop_c, t_step_c, out
{{ lib_line }}

{% for w_um, l_um in geoms %}
V{{ loop.index }} a{{ loop.index }} 0 DC {{ v_bias_v }}
XR{{ loop.index }} a{{ loop.index }} 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u b=0 m=1
{% endfor %}

.control
set wr_vecnames
set wr_singlescale
dc temp {{ t_start_c }} {{ t_stop_c }} {{ t_step_c }}
{% for g in geoms %}
let r{{ loop.index }} = -{{ v_bias_v }} / i(v{{ loop.index }})
{% endfor %}
wrdata {{ out }}{% for g in geoms %} r{{ loop.index }}{% endfor %}

.endc
.end
