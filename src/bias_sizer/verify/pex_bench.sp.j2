* pex check bench: {{ cell }} from {{ netlist }}
{% for line in lib_lines %}
{{ line }}
{% endfor %}
.include {{ netlist }}
* bench nodes are p_<port>: ngspice treats a node named gnd as ground
X1 {% for port in ports %}p_{{ port }} {% endfor %}{{ cell }}
{% for port, dc in port_dc.items() %}
V{{ port }} p_{{ port }} 0 dc {{ dc }}{% if port == ac_port %} ac 1{% endif %}

{% endfor %}
.control
set wr_vecnames
set wr_singlescale
op
let i_{{ dc_port | lower }}_a = -i(v{{ dc_port | lower }})
print i_{{ dc_port | lower }}_a
ac lin 1 {{ freq_hz }} {{ freq_hz }}
* admittance of the AC port: I = -j w C V  ->  C = -Im(I) / (2 pi f)
let c_{{ ac_port | lower }}_f = -imag(i(v{{ ac_port | lower }})) / (2 * pi * {{ freq_hz }})
print c_{{ ac_port | lower }}_f
wrdata pex_ac.txt c_{{ ac_port | lower }}_f
.endc
.end
