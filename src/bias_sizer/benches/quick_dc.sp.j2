* Quick DC bench for bias_top (designer's bench).
* Placeholders: lib_lines (list), dut (subckt text), vdd_v, temp_c, temps (None or (start, stop, step)),
*   pd_v, out (wrdata file), vsnk_v (sink output voltage), vsrc_drop_v (source output below VDD),
*   nodeset (dict node -> V or None: DC initial guesses; the results are still checked for regulation)
*   trim (list of (net, bit) of the DUT's trim-code ports: 1 tied to VDD, 0 to ground)
{% for l in lib_lines %}
{{ l }}
{% endfor %}
{{ dut }}
XDUT vdd 0 vssm pd vref isnk1 isnk2 isnk3 isnk4 isrc1 isrc2{% for net, bit in trim %} {{ net }}{% endfor %} bias_top
{% for net, bit in trim %}
V{{ net }} {{ net }} {{ 'vdd' if bit else '0' }} 0
{% endfor %}
VDD vdd 0 {{ vdd_v }}
VPD pd 0 {{ pd_v }}
VSSM vssm 0 0
{% for k in range(1, 5) %}
VSNK{{ k }} isnk{{ k }} 0 {{ vsnk_v }}
{% endfor %}
{% for k in range(1, 3) %}
VSRC{{ k }} vdd isrc{{ k }} {{ vsrc_drop_v }}
{% endfor %}
.temp {{ temp_c }}
{% if nodeset %}
.nodeset {% for k, v in nodeset.items() %}v({{ k }})={{ v }} {% endfor %}

{% endif %}
.options reltol=1e-5 itl1=1000 itl6=200
.control
set wr_vecnames
set wr_singlescale
{% if temps %}
dc temp {{ temps[0] }} {{ temps[1] }} {{ temps[2] }}
{% else %}
op
{% endif %}
let iq = -i(VDD)
let imaster = i(VSSM)
wrdata {{ out }} v(vref){{ ' v(xdut.vitap) v(xdut.vtop)' if trim else '' }} v(xdut.va) v(xdut.vb) v(xdut.vg) v(xdut.vg2) v(xdut.vset) v(xdut.vcpc) v(xdut.vcn) v(xdut.vgn) v(xdut.vbn) v(xdut.vbp) v(xdut.vbc) v(xdut.sux) iq imaster i(VSNK1) i(VSNK2) i(VSNK3) i(VSNK4) i(VSRC1) i(VSRC2)
.endc
.end
