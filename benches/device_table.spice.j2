* gm/Id table bench: {{ device }} ({{ model }}), model section {{ corner }}
* One device per length on its own nets, drain at {{ vds }} V, source and body at 0; the gate
* swept; the operating-point values saved at every point. Polarity {{ pol }}: the pfet runs
* with every voltage negated.
.lib {{ model_lib }} {{ corner }}
{% for l in lengths %}
VG{{ loop.index0 }} g{{ loop.index0 }} 0 dc 0
VD{{ loop.index0 }} d{{ loop.index0 }} 0 dc {{ pol * vds }}
XM{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 0 {{ model }} L={{ l }} W={{ w }} nf={{ nf }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{%- for l in lengths %}
{%- set m = '@m.xm' ~ loop.index0 ~ '.m' ~ model %}
save {{ m }}[gm] {{ m }}[id] {{ m }}[gds] {{ m }}[cgg] {{ m }}[vdsat]
{%- endfor %}
foreach t {{ temps | join(' ') }}
  option temp=$t
{%- for l in lengths %}
{%- set i = loop.index0 %}
{%- set m = '@m.xm' ~ i ~ '.m' ~ model %}
* length {{ l }} um
  dc VG{{ i }} {{ pol * vgs_lo }} {{ pol * vgs_hi }} {{ pol * vgs_step }}
  let gm = {{ m }}[gm]
  let id = {{ m }}[id]
  let gds = {{ m }}[gds]
  let cgg = {{ m }}[cgg]
  let vdsat = {{ m }}[vdsat]
  wrdata {{ rundir }}/table_{{ i }}_{$t}.txt gm id gds cgg vdsat
{%- endfor %}
end
quit
.endc
.end
