* MOS gm/ID sweep: VGS swept at fixed VDS for several L (source and bulk grounded)
* Placeholders: lib_line, device (sg13_lv_nmos|sg13_lv_pmos), sign (+1 nmos, -1 pmos), w_um,
*   l_um_list, vds_list_v, vgs_stop_v, vgs_step_v, temp_c, out
{{ lib_line }}
.temp {{ temp_c }}

VG g 0 DC 0
{% for vds in vds_list_v %}
{% set d = loop.index %}
VD{{ d }} d{{ d }} 0 DC {{ sign * vds }}
{% for l_um in l_um_list %}
XM{{ d }}_{{ loop.index }} d{{ d }} g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1 m=1
{% endfor %}
{% endfor %}

.control
set wr_vecnames
set wr_singlescale
{% for vds in vds_list_v %}
{% set d = loop.index %}
{% for l_um in l_um_list %}
{% set dev = '@n.xm%d_%d.n%s' % (d, loop.index, device) %}
save {{ dev }}[ids] {{ dev }}[gm] {{ dev }}[gds] {{ dev }}[cgg] {{ dev }}[vdss]
{% endfor %}
{% endfor %}
dc VG 0 {{ sign * vgs_stop_v }} {{ sign * vgs_step_v }}
{% set names = [] %}
{% for vds in vds_list_v %}
{% set d = loop.index %}
{% for l_um in l_um_list %}
{% set dev = '@n.xm%d_%d.n%s' % (d, loop.index, device) %}
{% set tag = '%d_%d' % (d, loop.index) %}
let id{{ tag }} = abs({{ dev }}[ids])
let gm{{ tag }} = {{ dev }}[gm]
let gds{{ tag }} = {{ dev }}[gds]
let cgg{{ tag }} = {{ dev }}[cgg]
let vdss{{ tag }} = abs({{ dev }}[vdss])
{% set _ = names.extend(['id' + tag, 'gm' + tag, 'gds' + tag, 'cgg' + tag, 'vdss' + tag]) %}
{% endfor %}
{% endfor %}
wrdata {{ out }} {{ names | join(' ') }}
.endc
.end
