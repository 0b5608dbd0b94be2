* Poly resistor table bench: {{ models | join(', ') }}, model section {{ corner }}
* One resistor per (model, length), each across its own {{ v_bias }} V source; R = V / I.
.lib {{ model_lib }} {{ corner }}
{% for m in models %}{% set mi = loop.index0 %}{% for l in lengths %}
V{{ mi }}_{{ loop.index0 }} a{{ mi }}_{{ loop.index0 }} 0 dc {{ v_bias }}
XR{{ mi }}_{{ loop.index0 }} a{{ mi }}_{{ loop.index0 }} 0 0 {{ m }} l={{ l }}
{%- endfor %}{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach t {{ temps | join(' ') }}
  option temp=$t
  op
{%- for m in models %}{% set mi = loop.index0 %}
{%- for l in lengths %}
  let r{{ loop.index0 }} = -{{ v_bias }} / i(V{{ mi }}_{{ loop.index0 }})
{%- endfor %}
  wrdata {{ rundir }}/res_{{ mi }}_{$t}.txt{% for l in lengths %} r{{ loop.index0 }}{% endfor %}
{%- endfor %}
end
quit
.endc
.end
