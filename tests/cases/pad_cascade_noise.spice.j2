* Matched resistive T-pads in series between a 50 ohm source and a noiseless 50 ohm load, one
* independent copy per case (nodes <case>_0 .. <case>_n). A pad runs hot by the resistor
* instance parameter `dtemp=` (kelvin above the circuit temperature): ngspice 45 uses it for the
* thermal noise, whereas `temp=T` gave the noise of T + 27 C.
{% for c in cases %}
V{{ c.name }} src{{ c.name }} 0 dc 0 ac 1
RS{{ c.name }} src{{ c.name }} {{ c.name }}_0 50
{% for p in c.pads %}
RA{{ c.name }}{{ loop.index }} {{ c.name }}_{{ loop.index0 }} t{{ c.name }}{{ loop.index }} {{ p.r_series }} dtemp={{ p.dtemp }}
RB{{ c.name }}{{ loop.index }} t{{ c.name }}{{ loop.index }} 0 {{ p.r_shunt }} dtemp={{ p.dtemp }}
RC{{ c.name }}{{ loop.index }} t{{ c.name }}{{ loop.index }} {{ c.name }}_{{ loop.index }} {{ p.r_series }} dtemp={{ p.dtemp }}
{% endfor %}
RL{{ c.name }} {{ c.name }}_{{ c.pads | length }} 0 50 noisy=0
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
option temp={{ temp_c }}
{% for c in cases %}
noise v({{ c.name }}_{{ c.pads | length }}) V{{ c.name }} lin 3 1e6 1e9 1
setplot previous
let ntot = onoise_spectrum
let nrs = onoise_rs{{ c.name | lower }}
wrdata noise_{{ c.name }}.txt ntot nrs
{% endfor %}
quit
.endc
.end
