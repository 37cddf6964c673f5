{#- Shared pieces of every bench (macros only; imported by the per-analysis templates).

Placeholders used by the macros:
  title       bench title line
  lib_lines   list of corner .lib lines (Corner.lib_lines(); mismatch: only *_mismatch sections)
  dut_file    file name of the DUT netlist (written next to the deck; holds .subckt bias_top)
  temp_c      simulation temperature in C
  nodeset     dict node -> V of DC initial guesses (results are still checked for regulation)
  solver      extra .options words ('' or 'klu': the sparse solver for extracted netlists)
  vdd_v       supply in V (DC value of VDD)
  vsnk_v      DC voltage the ISNK pins are held at (V), vsrc_v the same for ISRC pins
  vdd_spec    full source spec text of VDD after the node names (e.g. "DC 1.2 AC 1" or "PWL(...)")
  pd_spec     source spec text of the PD pin (default "DC 0")
  out_spec    optional %-format spec of the output holding sources, filled twice with their
              voltage (start-up ramps them with VDD: "DC %s PWL(0 0 1e-6 %s)")
  trim        list of (net, bit) of the DUT's trim-code ports (none for a DUT without a trim): a
              1 is tied to VDD through a 0 V source (it follows VDD as a logic output would: through
              the ramps, the ripple and the AC of the supply benches), a 0 to ground
Port currents: I(VSSM) = master current; -I(VSNKk) = sink k; I(VSRCk) = source k; -I(VDD) = supply.
-#}
{% set SINKS = ['isnk1', 'isnk2', 'isnk3', 'isnk4'] %}
{% set SOURCES = ['isrc1', 'isrc2'] %}
{% macro header(title, lib_lines, dut_file, temp_c, nodeset={}, solver='') -%}
* {{ title }}
{% for line in lib_lines %}
{{ line }}
{% endfor %}
.include {{ dut_file }}
.temp {{ temp_c }}
* gear: trapezoidal integration hit 'timestep too small' in the npn13G2 VBIC during slow start-up ramps
.options method=gear{{ ' ' ~ solver if solver else '' }}
{% for node, v in nodeset.items() %}
.nodeset v({{ node }})={{ v }}
{% endfor %}
{%- endmacro %}
{% macro trim_sources(trim) -%}
{% for net, bit in trim %}
V{{ net }} {{ net }} {{ 'vdd' if bit else '0' }} DC 0
{% endfor %}
{%- endmacro %}
{% macro dut(vdd_spec, vsnk_v, vsrc_v, pd_spec='DC 0', out_spec=None, trim=[]) -%}
XDUT vdd 0 vssm pd vref isnk1 isnk2 isnk3 isnk4 isrc1 isrc2{% for net, bit in trim %} {{ net }}{% endfor %} bias_top
{{ trim_sources(trim) }}
VDD vdd 0 {{ vdd_spec }}
VSSM vssm 0 DC 0
VPD pd 0 {{ pd_spec }}
{% for n in SINKS %}
V{{ n[1:] }} {{ n }} 0 {{ out_spec % (vsnk_v, vsnk_v) if out_spec else 'DC %s' % vsnk_v }}
{% endfor %}
{% for n in SOURCES %}
V{{ n[1:] }} {{ n }} 0 {{ out_spec % (vsrc_v, vsrc_v) if out_spec else 'DC %s' % vsrc_v }}
{% endfor %}
{%- endmacro %}
{#- vectors every table writes: vref, master current and all port currents -#}
{% macro port_vecs() -%}
v(vref) v(vdd) i(vdd) i(vssm){% for n in SINKS %} i(v{{ n[1:] }}){% endfor %}{% for n in SOURCES %} i(v{{ n[1:] }}){% endfor %}
{%- endmacro %}
