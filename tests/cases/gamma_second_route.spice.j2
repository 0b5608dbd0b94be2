* Second routes to fitted gamma points (tests/test_gamma.py), each point on its own nets.
* (a) Sid from the output noise voltage across a known drain resistor RD: the drain noise and
*     RD's own 4kT/RD flow into Z = RD || (the device's output impedance), so
*     Sv = (Sid + 4kT/RD) |Z|^2; Z comes from an .ac current injection at the drain.
* (b) gd0 and gm by finite differences of the drain current (+-dv on Vds at 0, on Vgs at Vds).
.lib {{ model_lib }} {{ corner }}
{% for p in points %}
{%- set k = loop.index0 %}
* point {{ k }}: {{ p.device }} L = {{ p.l_um }} um, gm/Id = {{ p.gm_id }}
VR{{ k }} vr{{ k }} 0 dc {{ p.pol * (p.vds + p.id * p.rd) }}
RD{{ k }} vr{{ k }} dr{{ k }} {{ p.rd }}
VGR{{ k }} gr{{ k }} 0 dc {{ p.pol * p.vgs }}
XR{{ k }} dr{{ k }} gr{{ k }} 0 0 {{ p.model }} L={{ p.l_um }} W={{ w }} nf={{ nf }}
IAC{{ k }} 0 dr{{ k }} dc 0 ac 0
{%- for name, vg, vd in [('a', p.vgs, dv), ('b', p.vgs, -dv), ('c', p.vgs + dv, p.vds), ('e', p.vgs - dv, p.vds)] %}
VG{{ k }}{{ name }} g{{ k }}{{ name }} 0 dc {{ p.pol * vg }}
VD{{ k }}{{ name }} d{{ k }}{{ name }} 0 dc {{ p.pol * vd }}
X{{ k }}{{ name }} d{{ k }}{{ name }} g{{ k }}{{ name }} 0 0 {{ p.model }} L={{ p.l_um }} W={{ w }} nf={{ nf }}
{%- endfor %}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option temp={{ temp_c }}
op
{%- for p in points %}
{%- set k = loop.index0 %}
let ia = i(VD{{ k }}a)
let ib = i(VD{{ k }}b)
let ic = i(VD{{ k }}c)
let ie = i(VD{{ k }}e)
let vdr = v(dr{{ k }})
wrdata fd_{{ k }}.txt ia ib ic ie vdr
{%- endfor %}
{%- for p in points %}
{%- set k = loop.index0 %}
alter IAC{{ k }} ac = 1
ac dec {{ per_decade }} {{ f_lo }} {{ f_hi }}
let zmag = mag(v(dr{{ k }}))
wrdata z_{{ k }}.txt zmag
noise v(dr{{ k }}) IAC{{ k }} dec {{ per_decade }} {{ f_lo }} {{ f_hi }} 1
setplot previous
let sv = onoise_spectrum
wrdata sv_{{ k }}.txt sv
alter IAC{{ k }} ac = 0
{%- endfor %}
quit
.endc
.end
