* Widths from the gm/Id tables (zaslimlna.devices.size_for) simulated back (tests/test_devices.py):
* each device at its looked-up W (fingers of about the table's finger width) and Vgs, drain at
* the table's Vds; the op gm, and the terminal gm from +-dv on the gate.
.lib {{ model_lib }} {{ corner }}
{% for c in cases %}
{%- set k = loop.index0 %}
* case {{ k }}: {{ c.device }} L = {{ c.l_um }} um, gm = {{ c.gm_s }} S at gm/Id = {{ c.gm_id }}
{%- for name, dvg in [('o', 0), ('p', dv), ('m', -dv)] %}
VG{{ k }}{{ name }} g{{ k }}{{ name }} 0 dc {{ c.pol * (c.vgs_v + dvg) }}
VD{{ k }}{{ name }} d{{ k }}{{ name }} 0 dc {{ c.pol * c.vds_v }}
XM{{ k }}{{ name }} d{{ k }}{{ name }} g{{ k }}{{ name }} 0 0 {{ c.model }} L={{ c.l_um }} W={{ c.w_um }} nf={{ c.nf }}
{%- endfor %}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option temp={{ temp_c }}
op
{%- for c in cases %}
{%- set k = loop.index0 %}
let gm = @m.xm{{ k }}o.m{{ c.model }}[gm]
let ip = i(VD{{ k }}p)
let im = i(VD{{ k }}m)
wrdata gm_{{ k }}.txt gm ip im
{%- endfor %}
quit
.endc
.end
