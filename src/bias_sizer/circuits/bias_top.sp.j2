{#- Banba bandgap + current generator + start-up/power-down + cascode bias distribution (IHP SG13G2).
Placeholders (all SI-free kit units: w/l in um as numbers, counts as integers), see sizing/design.py Design:
  d            : dict of every device parameter (Design.params())
  loop_probe   : bool, insert 0 V sources VLOOP_BG / VLOOP_CG at each OTA output (feedback point)
No .lib lines here: the text is the plain subcircuit (CDL/LVS view uses the same text).
-#}
{% macro mos(name, d_, g, s, b, model, w, l, m=1) -%}
{{ name }} {{ d_ }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ '%.3f' % w }}u l={{ '%.3f' % l }}u ng=1 m={{ m }}
{%- endmacro %}
{% macro rchain(prefix, a, b, model, w, l, count) -%}
{#- series chain of count equal segments prefix_1..prefix_count from a to b -#}
{% for k in range(1, count + 1) %}
{{ prefix }}_{{ k }} {{ a if k == 1 else prefix|lower ~ '_n' ~ (k - 1) }} {{ b if k == count else prefix|lower ~ '_n' ~ k }} VSS {{ model }} w={{ '%.3f' % w }}u l={{ '%.3f' % l }}u b=0 m=1
{% endfor %}
{%- endmacro %}
{% set N = 'sg13_lv_nmos' %}{% set P = 'sg13_lv_pmos' %}
* ---------------------------------------------------------------------------
* 5-transistor OTA, NMOS input pair (common mode ~VBE 0.5..0.75 V at 1.08 V supply).
* inp = non-inverting (diode side of the PMOS load), inn = inverting (output side).
.subckt bias_ota inp inn out vbn VDD VSS
{{ mos('XMI1', 'ota_d1', 'inp', 'ota_t', 'VSS', N, d.ota_win, d.ota_lin, d.ota_min) }}
{{ mos('XMI2', 'out', 'inn', 'ota_t', 'VSS', N, d.ota_win, d.ota_lin, d.ota_min) }}
{{ mos('XML1', 'ota_d1', 'ota_d1', 'VDD', 'VDD', P, d.ota_wld, d.ota_lld, d.ota_mld) }}
{{ mos('XML2', 'out', 'ota_d1', 'VDD', 'VDD', P, d.ota_wld, d.ota_lld, d.ota_mld) }}
{{ mos('XMT', 'ota_t', 'vbn', 'VSS', 'VSS', N, d.nb_w, d.nb_l, d.ota_mtail) }}
.ends bias_ota
* ---------------------------------------------------------------------------
.subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2
* power-down inverter (PD high = off), static current zero in both states
{{ mos('XPDI_P', 'pdb', 'PD', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPDI_N', 'pdb', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
* ---- Banba core: equal PMOS branches P2..P4 share gate vg ----
{{ mos('XP2', 'va', 'vg', 'VDD', 'VDD', P, d.pc_w, d.pc_l, d.pc_m) }}
{{ mos('XP3', 'vb', 'vg', 'VDD', 'VDD', P, d.pc_w, d.pc_l, d.pc_m) }}
{{ mos('XP4', 'VREF', 'vg', 'VDD', 'VDD', P, d.pc_w, d.pc_l, d.pc_m) }}
* R1 across Q1, R2 across the R3 + n-unit branch, R4 at the output
{{ rchain('XR1', 'va', 'VSS', d.r_model, d.ru_w, d.ru_l, d.r12_seg) }}
{{ rchain('XR2', 'vb', 'VSS', d.r_model, d.ru_w, d.ru_l, d.r12_seg) }}
{% for j in range(1, d.r3_par + 1) %}
{{ rchain('XR3' if d.r3_par == 1 else 'XR3P' ~ j, 'vb', 'vq', d.r_model, d.ru_w, d.r3_l if d.r3_l is defined else d.ru_l, d.r3_seg) }}
{% endfor %}
{{ rchain('XR4', 'VREF', 'VSS', d.r_model, d.ru_w, d.r4_l if d.r4_l is defined else d.ru_l, d.r4_seg) }}
{% for k in range(1, d.q1_units + 1) %}
XQ1_{{ k }} va va VSS VSS npn13G2 Nx=1
{% endfor %}
{% for k in range(1, d.q1_units * d.n_ratio + 1) %}
XQN{{ k }} vq vq VSS VSS npn13G2 Nx=1
{% endfor %}
XC1 VREF VSS cap_cmim w={{ '%.3f' % d.cref_w }}u l={{ '%.3f' % d.cref_w }}u
XCG VDD vg cap_cmim w={{ '%.3f' % d.cg_w }}u l={{ '%.3f' % d.cg_w }}u
* bandgap OTA: Vb to the non-inverting input, Va to the inverting one
XOTA_BG vb va {{ 'vg_ota' if loop_probe else 'vg' }} vbn VDD VSS bias_ota
{% if loop_probe %}
VLOOP_BG vg_ota vg 0
{% endif %}
* OTA/cascode bias: its own supply-referenced current (VDD - VGS)/Rb, switched off by PD.
* Independent of the core current, so no positive-feedback latch of a self-biased OTA.
{{ mos('XPBS', 'rbt', 'PD', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ rchain('XRB', 'rbt', 'vbn', 'rhigh', d.rb_w, d.rb_l, d.rb_seg) }}
{{ mos('XNB', 'vbn', 'vbn', 'VSS', 'VSS', N, d.nb_w, d.nb_l, d.nb_m) }}
* ---- start-up: MS1 senses VREF against the weak PMOS load MS2 (off in power-down). While VREF is
* below MS1's trip point (~0.3 V: zero or resistor-only state of the core) sux is high and MS3 pulls
* the core gate vg to VSS; once VREF is up sux falls to VSS and MS3 is off (released, ~0.1 uA static).
{{ mos('XMS1', 'sux', 'VREF', 'VSS', 'VSS', N, d.su1_w, d.su1_l) }}
{{ mos('XMS2', 'sux', 'PD', 'VDD', 'VDD', P, d.su2_w, d.su2_l) }}
{{ mos('XMS3', 'vg', 'sux', 'VSS', 'VSS', N, d.su3_w, d.su3_l) }}
* ---- power-down switches: every gate to its off rail, no path VDD->VSS
{{ mos('XPD1', 'vg', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPD2', 'vg2', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPD3', 'sux', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD4', 'vcp', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPD5', 'vbn', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD6', 'vgn', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD7', 'vcn', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
* ---- current generator: OTA forces Vref across Rset through the cascoded master PMOS
XOTA_CG vset VREF {{ 'vg2_ota' if loop_probe else 'vg2' }} vbn VDD VSS bias_ota
{% if loop_probe %}
VLOOP_CG vg2_ota vg2 0
{% endif %}
XC2 VDD vg2 cap_cmim w={{ '%.3f' % d.cg2_w }}u l={{ '%.3f' % d.cg2_w }}u
{{ mos('XPM', 'pm_s', 'vg2', 'VDD', 'VDD', P, d.pm_w, d.pm_l, d.master_units) }}
{{ mos('XPMC', 'vset', 'vcp', 'pm_s', 'VDD', P, d.pmc_w, d.pmc_l, d.master_units) }}
* Rset = rppd segments (positive TC) in series with rhigh segments (negative TC), returned at VSSM
{{ rchain('XRSET_P', 'vset', 'rset_mid' if d.rsh_seg > 0 else 'VSSM', 'rppd', d.rsp_w, d.rsp_l, d.rsp_seg) }}
{% if d.rsh_seg > 0 %}
{{ rchain('XRSET_H', 'rset_mid', 'VSSM', 'rhigh', d.rsh_w, d.rsh_l, d.rsh_seg) }}
{% endif %}
* ---- wide-swing cascode biases (currents from the core: they exist whenever the core runs)
{{ mos('XPCB', 'vcp', 'vcp', 'VDD', 'VDD', P, d.pcb_w, d.pcb_l) }}
{{ mos('XNCB', 'vcp', 'vbn', 'VSS', 'VSS', N, d.nb_w, d.nb_l, 1) }}
{{ mos('XPCNB', 'vcn', 'vg', 'VDD', 'VDD', P, d.pc_w, d.pc_l, d.pc_m) }}
{{ mos('XNCNB', 'vcn', 'vcn', 'VSS', 'VSS', N, d.ncb_w, d.ncb_l) }}
* ---- distribution: PMOS-cascode sources (unit = master/master_units)
{% for k in range(1, 3) %}
{{ mos('XPSRC' ~ k, 'psrc' ~ k, 'vg2', 'VDD', 'VDD', P, d.pm_w, d.pm_l, d.copy_units) }}
{{ mos('XPSRCC' ~ k, 'ISRC' ~ k, 'vcp', 'psrc' ~ k, 'VDD', P, d.pmc_w, d.pmc_l, d.copy_units) }}
{% endfor %}
* NMOS reference branch: PMOS-cascode copy into a wide-swing NMOS cascode diode
{{ mos('XPREF', 'pref', 'vg2', 'VDD', 'VDD', P, d.pm_w, d.pm_l, d.copy_units) }}
{{ mos('XPREFC', 'vgn', 'vcp', 'pref', 'VDD', P, d.pmc_w, d.pmc_l, d.copy_units) }}
{{ mos('XNREFC', 'vgn', 'vcn', 'nref', 'VSS', N, d.nc_w, d.nc_l, d.copy_units) }}
{{ mos('XNREF', 'nref', 'vgn', 'VSS', 'VSS', N, d.nm_w, d.nm_l, d.copy_units) }}
{% for k in range(1, 5) %}
{{ mos('XNSNK' ~ k, 'nsnk' ~ k, 'vgn', 'VSS', 'VSS', N, d.nm_w, d.nm_l, d.copy_units) }}
{{ mos('XNSNKC' ~ k, 'ISNK' ~ k, 'vcn', 'nsnk' ~ k, 'VSS', N, d.nc_w, d.nc_l, d.copy_units) }}
{% endfor %}
.ends bias_top
