* Second routes for gain, IIP3 and supply current of {{ cell }} ({{ view }}), model section
* {{ corner }} at {{ temp }} C, all from .tran records read by a coherent FFT:
*  - gain: {{ band_tones | length }} tones at once, one on each band point, {{ gain_dbm }} dBm available each,
*    zero phase (no step at t = 0 for the coupling capacitors to ring out); |V(OUT)/V(IN)| per
*    tone after {{ gain_settle }} s, over one {{ gain_record }} s record (every tone on a bin);
*    the supply current's mean over the same record;
*  - IIP3: tones {{ f1 }} and {{ f2 }} Hz at {{ iip3_dbm | join(' and ') }} dBm each, a record
*    of {{ iip3_record }} s after {{ iip3_settle }} s.
* The sources are in series: the sweeps switch tones on and off with `alter`.
.lib {{ model_lib }} {{ corner }}
.include {{ dut }}
* KLU: the RC view's resistor network factors several times faster than with Sparse 1.3
.option klu

VDD vdd 0 dc {{ vdd }}
{%- set ns = namespace(prev='0') %}
{%- for f in band_tones %}
VB{{ loop.index0 }} b{{ loop.index0 }} {{ ns.prev }} dc 0 sin(0 {{ gain_amp }} {{ f }})
{%- set ns.prev = 'b' ~ loop.index0 %}
{%- endfor %}
VT1 t1 {{ ns.prev }} dc 0 sin(0 0 {{ f1 }})
VT2 src t1 dc 0 sin(0 0 {{ f2 }})
RS src in {{ rs }}
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option temp={{ temp }}
tran {{ tstep }} {{ gain_tstop }} {{ gain_settle }} {{ tstep }}
linearize v(out) v(in) i(vdd)
let vo = v(out)
let vi = v(in)
let idd = -i(vdd)
wrdata {{ rundir }}/gain_tran.txt vo vi idd
{%- for a in iip3_amps %}
reset
{%- for f in band_tones %}
alter @VB{{ loop.index0 }}[sin] = [ 0 0 {{ f }} ]
{%- endfor %}
alter @VT1[sin] = [ 0 {{ a }} {{ f1 }} ]
alter @VT2[sin] = [ 0 {{ a }} {{ f2 }} ]
* reset restored the deck's options: the temperature again, and the two-tone bench's solver
* (lna_benches.yaml two_tone: reltol, trtol)
option temp={{ temp }} reltol={{ reltol }} trtol={{ trtol }}
tran {{ tstep }} {{ iip3_tstop }} {{ iip3_settle }} {{ tstep }}
linearize v(out)
let vo = v(out)
wrdata {{ rundir }}/iip3_{{ loop.index0 }}.txt vo
{%- endfor %}
quit
.endc
.end
