{#- Resistor-trim DACs of bias_top: the tapped R4 ladder and the two Kelvin-tap muxes (issue 15).
Filled by sizing/trim.py (trim_template); imported by bias_top.sp.j2 when the design has a trim.
  t.res : resistor lines {name, a, b, model, w, l} (um): coarse R4 segments XR4_<j> from VSS up to
          vtop, and the fine string XR4F_<k> across the top coarse segment(s) (TRIMV steps)
  t.mos : MOS lines {name, d, g, s, b, model, w, l} (um): the code-bit inverters (TRIMI<k> ->
          trimi_b<k>) and the transmission-gate trees: TRIMI connects its code's coarse node to
          vitap (the current generator's reference input), TRIMV its code's fine node to VREF.
Neither tree carries DC current: the switches sit in a Kelvin position, their resistance is not
in the step. Power-down (core off) leaves every node of the ladder at VSS: no path through them. -#}
{% macro ladder(t) -%}
* ---- R4 as the tapped trim ladder (coarse segments bottom up, fine string across the top)
{% for r in t.res %}
{{ r.name }} {{ r.a }} {{ r.b }} VSS {{ r.model }} w={{ '%.3f' % r.w }}u l={{ '%.3f' % r.l }}u b=0 m=1
{% endfor %}
{%- endmacro %}
{% macro switches(t) -%}
* ---- trim code inverters and transmission-gate trees (TRIMI -> vitap, TRIMV -> VREF)
{% for m in t.mos %}
{{ m.name }} {{ m.d }} {{ m.g }} {{ m.s }} {{ m.b }} {{ m.model }} w={{ '%.3f' % m.w }}u l={{ '%.3f' % m.l }}u ng=1 m=1
{% endfor %}
{%- endmacro %}
