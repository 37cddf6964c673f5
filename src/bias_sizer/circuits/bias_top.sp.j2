{#- Banba bandgap + current generator + start-up/power-down + cascode bias distribution (IHP SG13G2).
Placeholders (w/l in um as numbers, counts as integers), see sizing/design.py:
  d            : every device parameter (Design.as_template())
  loop_probe   : bool, insert 0 V sources VLOOP_BG / VLOOP_CG at each OTA output (feedback point)
  t            : the trim DACs (sizing/trim.py trim_template) or none: the block as drawn, without
                 them (R4 a plain chain from VREF, the current generator forcing VREF across Rset)
No .lib lines here: the text is the plain subcircuit (the CDL/LVS view uses the same text).
-#}
{#- MOS with fingers of at most 5 um (the width the gm/ID tables were characterised at): the kit's
    PSP model gives a single wide finger too little current (w=40u ng=1 conducts less than w=10u) -#}
{% macro mos(name, d_, g, s, b, model, w, l, m=1) -%}
{{ name }} {{ d_ }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ '%.3f' % w }}u l={{ '%.3f' % l }}u ng={{ [1, (w / 5.0)|round(0, 'ceil')|int]|max }} m={{ m }}
{%- endmacro %}
{% macro rchain(prefix, a, b, model, w, l, count) -%}
{#- series chain of count equal segments prefix_1..prefix_count from a to b; inner nodes prefix_n<k> -#}
{% for k in range(1, count + 1) %}
{{ prefix }}_{{ k }} {{ a if k == 1 else prefix|lower ~ '_n' ~ (k - 1) }} {{ b if k == count else prefix|lower ~ '_n' ~ k }} VSS {{ model }} w={{ '%.3f' % w }}u l={{ '%.3f' % l }}u b=0 m=1
{% endfor %}
{%- endmacro %}
{% set N = 'sg13_lv_nmos' %}{% set P = 'sg13_lv_pmos' %}
{% import 'circuits/trim_dac.sp.j2' as dac %}
{#- with the trim: P4 feeds the ladder top vtop; VREF (with C1: the mux path and the tap's source
    resistance filter the pin, and no switch-gate coupling from VDD reaches it unfiltered) and the
    current generator's reference vitap are taps; without it all three are VREF -#}
{% set vr4 = 'vtop' if t else 'VREF' %}{% set vcgref = 'vitap' if t else 'VREF' %}
* ---------------------------------------------------------------------------
* Bandgap OTA, single stage telescopic: NMOS pair at the taps x*Vb (inp) and x*Va (inn), NMOS
* cascodes with their gates on the untapped nodes (vcasp = Vb over the inp device, vcasn = Va over
* the inn device): each input device keeps VDS ~ (1-x)*V over temperature, and stays on in both
* large-signal directions (start-up, overshoot), PMOS mirror load; out follows inp.
* Dominant pole at the output (the P2..P4 gate node).
.subckt bias_otat inp inn out vcasp vcasn vbn VDD VSS
{{ mos('XMT', 'ot_t', 'vbn', 'VSS', 'VSS', N, d.nb_w, d.nb_l, d.ot_mtail) }}
{{ mos('XMI1', 'ot_c1', 'inp', 'ot_t', 'VSS', N, d.ot_win, d.ot_lin) }}
{{ mos('XMI2', 'ot_c2', 'inn', 'ot_t', 'VSS', N, d.ot_win, d.ot_lin) }}
{{ mos('XMC1', 'ot_d1', 'vcasp', 'ot_c1', 'VSS', N, d.ot_wc, d.ot_lc) }}
{{ mos('XMC2', 'out', 'vcasn', 'ot_c2', 'VSS', N, d.ot_wc, d.ot_lc) }}
{{ mos('XML1', 'ot_d1', 'ot_d1', 'VDD', 'VDD', P, d.ot_wl, d.ot_ll) }}
{{ mos('XML2', 'out', 'ot_d1', 'VDD', 'VDD', P, d.ot_wl, d.ot_ll) }}
.ends bias_otat
* ---------------------------------------------------------------------------
* Current-generator OTA: 5-transistor, NMOS pair, PMOS mirror load; out follows inp.
.subckt bias_ota5 inp inn out vbn VDD VSS
{{ mos('XMT', 'o5_t', 'vbn', 'VSS', 'VSS', N, d.nb_w, d.nb_l, d.o5_mtail) }}
{{ mos('XMI1', 'o5_d1', 'inp', 'o5_t', 'VSS', N, d.o5_win, d.o5_lin) }}
{{ mos('XMI2', 'out', 'inn', 'o5_t', 'VSS', N, d.o5_win, d.o5_lin) }}
{{ mos('XML1', 'o5_d1', 'o5_d1', 'VDD', 'VDD', P, d.o5_wl, d.o5_ll) }}
{{ mos('XML2', 'out', 'o5_d1', 'VDD', 'VDD', P, d.o5_wl, d.o5_ll) }}
.ends bias_ota5
* ---------------------------------------------------------------------------
.subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2{{ (' ' ~ t.ports|join(' ')) if t else '' }}
* power-down inverter (PD high = off), static current zero in both states
{{ mos('XPDI_P', 'pdb', 'PD', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPDI_N', 'pdb', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
* ---- bias: weak-inversion beta multiplier, I = n VT ln(K) / Rb (PTAT). Not cascoded: a K-side
* cascode with its gate on va made the core bistable (two regulated states 2.7 % apart in Vref,
* reached by a temperature sweep); its supply sensitivity only moves OTA tail currents.
* vbn = NMOS unit gate (OTA tails, sinks of the cascode-bias diodes), vbp = PMOS unit gate.
{{ mos('XBP1', 'vbn', 'vbp', 'VDD', 'VDD', P, d.bp_w, d.bp_l) }}
{{ mos('XBP2', 'vbp', 'vbp', 'VDD', 'VDD', P, d.bp_w, d.bp_l) }}
{{ mos('XBN1', 'vbn', 'vbn', 'VSS', 'VSS', N, d.nb_w, d.nb_l) }}
{{ mos('XBN2', 'vbp', 'vbn', 'bsrc', 'VSS', N, d.nb_w, d.nb_l, d.b_k) }}
{{ rchain('XRB', 'bsrc', 'VSS', 'rppd', d.rb_w, d.rb_l, d.rb_seg) }}
* ---- Banba core: equal PMOS branches P2..P4 (gate vg) with cascodes (gate vcpc)
{{ mos('XP2', 'p2d', 'vg', 'VDD', 'VDD', P, d.pc_w, d.pc_l, d.pc_m) }}
{{ mos('XP3', 'p3d', 'vg', 'VDD', 'VDD', P, d.pc_w, d.pc_l, d.pc_m) }}
{{ mos('XP4', 'p4d', 'vg', 'VDD', 'VDD', P, d.pc_w, d.pc_l, d.pc_m) }}
{{ mos('XP2C', 'va', 'vcpc', 'p2d', 'VDD', P, d.pcc_w, d.pcc_l) }}
{{ mos('XP3C', 'vb', 'vcpc', 'p3d', 'VDD', P, d.pcc_w, d.pcc_l) }}
{{ mos('XP4C', vr4, 'vcpc', 'p4d', 'VDD', P, d.pcc_w, d.pcc_l) }}
* core cascode gate: PMOS diode from VDD carrying a sink (VSD of P2..P4 = VSG(PCCB) - VSG(P2C))
* (its current follows the core current through the copy P5 -> NMOS diode vbc, so VSD of P2..P4 holds
* over temperature and corners)
{{ mos('XP5', 'vbc', 'vg', 'VDD', 'VDD', P, d.p5_w, d.pc_l) }}
{{ mos('XNB5', 'vbc', 'vbc', 'VSS', 'VSS', N, d.nb5_w, d.nb_l) }}
{{ mos('XPCCB', 'vcpc', 'vcpc', 'VDD', 'VDD', P, d.pccb_w, d.pccb_l) }}
{{ mos('XNCCB', 'vcpc', 'vbc', 'VSS', 'VSS', N, d.nb5_w, d.nb_l) }}
* R1 across Q1, R2 across the R3 + n-unit branch, each as two chains with the OTA tap between them
* (r1t, r2t at (r12_seg - tap_seg)/r12_seg of Va, Vb), R4 at the output
{{ rchain('XR1A', 'va', 'r1t', d.r_model, d.ru_w, d.ru_l, d.tap_seg) }}
{{ rchain('XR1B', 'r1t', 'VSS', d.r_model, d.ru_w, d.ru_l, d.r12_seg - d.tap_seg) }}
{{ rchain('XR2A', 'vb', 'r2t', d.r_model, d.ru_w, d.ru_l, d.tap_seg) }}
{{ rchain('XR2B', 'r2t', 'VSS', d.r_model, d.ru_w, d.ru_l, d.r12_seg - d.tap_seg) }}
{% for j in range(1, d.r3_par + 1) %}
{{ rchain('XR3' if d.r3_par == 1 else 'XR3P' ~ j, 'vb', 'vq', d.r_model, d.r3_w, d.r3_l, d.r3_seg) }}
{% endfor %}
{% if t %}
{{ dac.ladder(t) }}
{% else %}
{{ rchain('XR4', 'VREF', 'VSS', d.r_model, d.ru_w, d.r4_l, d.r4_seg) }}
{% endif %}
{% for k in range(1, d.q1_units + 1) %}
XQ1_{{ k }} va va VSS VSS npn13G2 Nx=1
{% endfor %}
{#- Qn: separate units of qn_nx emitters each (n = qn_units * qn_nx / q1_units): the kit's npn
    mismatch is one draw per instance, so only the instance count averages it -#}
{% for k in range(1, d.qn_units + 1) %}
XQN{{ k }} vq vq VSS VSS npn13G2 Nx={{ d.qn_nx }}
{% endfor %}
XC1 VREF VSS cap_cmim w={{ '%.3f' % d.cref_w }}u l={{ '%.3f' % d.cref_w }}u
XCCP VDD vcpc cap_cmim w={{ '%.3f' % d.ccp_w }}u l={{ '%.3f' % d.ccp_w }}u
XCG VDD vg cap_cmim w={{ '%.3f' % d.cg_w }}u l={{ '%.3f' % d.cg_w }}u
* bandgap OTA (non-inverting from inp): R2 tap to inp, R1 tap to inn, cascode gates on va
XOTA_BG r2t r1t {{ 'vg_ota' if loop_probe else 'vg' }} vb va vbn VDD VSS bias_otat
{% if loop_probe %}
VLOOP_BG vg_ota vg 0
{% endif %}
* ---- start-up: MS1 senses VREF against the weak PMOS load MS2 (off in power-down). While VREF is
* below MS1's trip point (zero or resistor-only state) sux is high: MS3/MS5 invert it to suxb low, and
* the PMOS MS6 injects a few uA into va, which turns the OTA on in the direction that opens P2..P4;
* MS4 pulls the bias gate vbp low (beta-multiplier start). Once VREF is up, sux = 0, suxb = VDD and
* neither the injector nor MS4 conducts (no static current in either state).
{{ mos('XMS1', 'sux', vr4, 'VSS', 'VSS', N, d.su1_w, d.su1_l) }}
{{ mos('XMS2', 'sux', 'PD', 'VDD', 'VDD', P, d.su2_w, d.su2_l) }}
{{ mos('XMS3', 'suxb', 'sux', 'VSS', 'VSS', N, d.su3_w, d.su3_l) }}
{{ mos('XMS5', 'suxb', 'PD', 'VDD', 'VDD', P, d.su2_w, d.su2_l) }}
{{ mos('XMS6', 'va', 'suxb', 'VDD', 'VDD', P, d.inj_w, d.inj_l) }}
{{ mos('XMS4', 'vbp', 'sux', 'VSS', 'VSS', N, d.su3_w, d.su3_l) }}
* ---- power-down switches: every gate to its off rail, no path VDD->VSS
{{ mos('XPD1', 'vg', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPD2', 'vg2', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPD3', 'sux', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD5', 'vbn', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD6', 'vgn', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD7', 'vcn', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD8', 'vcpc', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPD9', 'vbp', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
{{ mos('XPD10', 'vbc', 'PD', 'VSS', 'VSS', N, d.sw_w, d.sw_l) }}
{{ mos('XPD11', 'suxb', 'pdb', 'VDD', 'VDD', P, d.sw_w, d.sw_l) }}
* ---- current generator: OTA forces Vref across Rset through the cascoded master PMOS
XOTA_CG vset {{ vcgref }} {{ 'vg2_ota' if loop_probe else 'vg2' }} vbn VDD VSS bias_ota5
{% if loop_probe %}
VLOOP_CG vg2_ota vg2 0
{% endif %}
XC2 VDD vg2 cap_cmim w={{ '%.3f' % d.cg2_w }}u l={{ '%.3f' % d.cg2_w }}u
{{ mos('XPM', 'pm_s', 'vg2', 'VDD', 'VDD', P, d.pm_w, d.pm_l, d.master_units) }}
{{ mos('XPMC', 'vset', 'vcpc', 'pm_s', 'VDD', P, d.pmc_w, d.pmc_l, d.master_units) }}
* Rset = rppd segments returned at VSSM
{{ rchain('XRSET_P', 'vset', 'rset_mid' if d.rsh_seg > 0 else 'VSSM', 'rppd', d.rsp_w, t.rsp_l if t else d.rsp_l, d.rsp_seg) }}
{% if d.rsh_seg > 0 %}
{{ rchain('XRSET_H', 'rset_mid', 'VSSM', 'rhigh', d.rsh_w, d.rsh_l, d.rsh_seg) }}
{% endif %}
* ---- NMOS wide-swing cascode bias vcn from a master-current copy (it follows the 10 uA unit of the
* sinks it biases). The PMOS cascodes of master, copies and core share vcpc (same gm/ID, so the
* master and copy PMOS sit at VSD_CORE_V like P2..P4).
{{ mos('XPCNB', 'vcn', 'vg2', 'VDD', 'VDD', P, d.pcn_w, d.pm_l) }}
{{ mos('XNCNB', 'vcn', 'vcn', 'VSS', 'VSS', N, d.ncb_w, d.ncb_l) }}
* ---- distribution: PMOS-cascode sources (unit = master/master_units)
{% for k in range(1, 3) %}
{{ mos('XPSRC' ~ k, 'psrc' ~ k, 'vg2', 'VDD', 'VDD', P, d.pm_w, d.pm_l, d.copy_units) }}
{{ mos('XPSRCC' ~ k, 'ISRC' ~ k, 'vcpc', 'psrc' ~ k, 'VDD', P, d.pmc_w, d.pmc_l, d.copy_units) }}
{% endfor %}
* NMOS reference branch: PMOS-cascode copy into a wide-swing NMOS cascode diode
{{ mos('XPREF', 'pref', 'vg2', 'VDD', 'VDD', P, d.pm_w, d.pm_l, d.copy_units) }}
{{ mos('XPREFC', 'vgn', 'vcpc', 'pref', 'VDD', P, d.pmc_w, d.pmc_l, d.copy_units) }}
{{ mos('XNREFC', 'vgn', 'vcn', 'nref', 'VSS', N, d.nc_w, d.nc_l, d.copy_units) }}
{{ mos('XNREF', 'nref', 'vgn', 'VSS', 'VSS', N, d.nm_w, d.nm_l, d.copy_units) }}
{% for k in range(1, 5) %}
{{ mos('XNSNK' ~ k, 'nsnk' ~ k, 'vgn', 'VSS', 'VSS', N, d.nm_w, d.nm_l, d.copy_units) }}
{{ mos('XNSNKC' ~ k, 'ISNK' ~ k, 'vcn', 'nsnk' ~ k, 'VSS', N, d.nc_w, d.nc_l, d.copy_units) }}
{% endfor %}
{% if t %}
{{ dac.switches(t) }}
{% endif %}
.ends bias_top
