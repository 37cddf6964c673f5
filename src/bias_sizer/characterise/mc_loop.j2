* Monte Carlo loop (kit-notes: setseed then reset re-draws the mismatch parameters each time).
* Needs: seed, draws, mc_vectors (list of (name, expression)), out
set wr_vecnames
set wr_singlescale
setseed {{ seed }}
let mc_draws = {{ draws }}
set curplot = new
set mcplot = $curplot
let draw = vector(mc_draws)

{% for name, expr in mc_vectors %}
let {{ name }} = vector(mc_draws)
{% endfor %}
let k = 0
while k < mc_draws
  set kk = "$&k"
  reset
  op
{% for name, expr in mc_vectors %}
  let {$mcplot}.{{ name }}[$kk] = {{ expr }}
{% endfor %}
  setplot $mcplot
  let k = k + 1
end
setplot $mcplot
wrdata {{ out }}{% for name, expr in mc_vectors %} {{ name }}{% endfor %}

