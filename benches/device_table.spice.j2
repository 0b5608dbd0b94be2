* gm/Id table bench: {{ device }} ({{ model }}), model section {{ corner }}
* One device per length on its own nets, drain at {{ vds }} V, source and body at 0; the gate
* swept; the operating-point values saved at every point. Polarity {{ pol }}: the pfet runs
* with every voltage negated.
* The gate capacitance twice at every point of the sweep: BSIM4's operating point (cgg, which
* leaves the overlaps out, and the overlaps cgso, cgdo, cgbo beside it) and the small-signal
* Cgg = Im(Y11)/omega of an .ac at {{ f_cgg }} Hz, the gate driven by VG's AC 1 with drain,
* source and body held by DC sources (AC ground), at the same DC bias.
.lib {{ model_lib }} {{ corner }}
{% for l in lengths %}
VG{{ loop.index0 }} g{{ loop.index0 }} 0 dc 0 ac 1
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
save {{ m }}[gm] {{ m }}[id] {{ m }}[gds] {{ m }}[cgg] {{ m }}[cgso] {{ m }}[cgdo] {{ m }}[cgbo] {{ m }}[vdsat] vg{{ loop.index0 }}#branch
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
  let cgov = {{ m }}[cgso] + {{ m }}[cgdo] + {{ m }}[cgbo]
  let vdsat = {{ m }}[vdsat]
  wrdata {{ rundir }}/table_{{ i }}_{$t}.txt gm id gds cgg cgov vdsat
{%- endfor %}
* the .ac route: every gate set to the sweep's point, one .ac for all lengths (each on its own
* nets); the rows are appended, one a point (each repeats the header)
  set appendwrite
  foreach v {{ vgs_points | join(' ') }}
{%- for l in lengths %}
    alter VG{{ loop.index0 }} dc = $v
{%- endfor %}
    ac lin 1 {{ f_cgg }} {{ f_cgg }}
    let vg = $v
{%- for l in lengths %}
    let cgg_ac{{ loop.index0 }} = -imag(i(VG{{ loop.index0 }})) / (2 * pi * {{ f_cgg }})
{%- endfor %}
    wrdata {{ rundir }}/ac_{$t}.txt vg{% for l in lengths %} cgg_ac{{ loop.index0 }}{% endfor %}
    destroy
  end
  unset appendwrite
end
quit
.endc
.end
