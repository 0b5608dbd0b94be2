* One-pole RC low-pass sections, ideal R and C, each driven by its own 1 V AC source.
* Independent sections share one .ac sweep, so one ngspice start measures them all.
{% for s in sections %}
V{{ loop.index }} in{{ loop.index }} 0 dc 0 ac 1
R{{ loop.index }} in{{ loop.index }} out{{ loop.index }} {{ s.r }}
C{{ loop.index }} out{{ loop.index }} 0 {{ s.c }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
ac dec {{ per_decade }} {{ f_start }} {{ f_stop }}
{% for s in sections %}
let h{{ loop.index }} = mag(v(out{{ loop.index }}))
{% endfor %}
wrdata ac.txt {% for s in sections %}h{{ loop.index }} {% endfor %}

quit
.endc
.end
