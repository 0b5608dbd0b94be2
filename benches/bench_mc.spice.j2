* Monte Carlo for {{ cell }} ({{ view }}): kit section {{ section }} at {{ temp }} C, {{ seeds | length }} samples,
* seeds {{ seeds[0] }} to {{ seeds[-1] }}. Each sample: `setseed`, `mc_source` (the kit's AGAUSS mismatch and,
* in a process section, its process draws evaluated anew), then .op (supply current{{ ', the input
* device\'s threshold' if vth_expr else '' }}), .ac over the band (gain, input impedance -> S11) and .noise
* (NF with the source's share separated and referred to {{ nf_ref_k }} K), as the small-signal bench.
* Bench elements only: the {{ rs }} ohm port, the supply, the {{ cload }} F load.
.lib {{ model_lib }} {{ section }}
.include {{ dut }}

VDD vdd 0 dc {{ vdd }} ac 0
VSRC src 0 dc 0 ac 1
RS src in {{ rs }}
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach seed {{ seeds | join(' ') }}
  setseed $seed
  mc_source
* mc_source reloads the circuit with the deck's options: the temperature falls back to 27 C
  option temp={{ temp }}
  op
  let idd = -i(vdd)
{%- if vth_expr %}
  let vth = {{ vth_expr }}
  wrdata {{ rundir }}/op_{$seed}.txt idd vth
{%- else %}
  wrdata {{ rundir }}/op_{$seed}.txt idd
{%- endif %}
  ac lin {{ npts }} {{ f_lo }} {{ f_hi }}
  let gain = mag(v(out)/v(in))
  let zin = v(in)/((v(src)-v(in))/{{ rs }})
  let zre = real(zin)
  let zim = imag(zin)
  wrdata {{ rundir }}/ac_{$seed}.txt gain zre zim
  noise v(out) VSRC lin {{ npts }} {{ f_lo }} {{ f_hi }} 1
  setplot previous
  let ntot = onoise_spectrum
  let nrs = onoise_rs
  let nrs_ref = onoise_rs * sqrt({{ nf_ref_k }} / ({{ temp }} + 273.15))
  wrdata {{ rundir }}/noise_{$seed}.txt ntot nrs nrs_ref
* each mc_source makes a new circuit and keeps the old with its plots: free both (on the RC
* view a sample held ~0.5 GB, 30 samples outgrew the machine)
  destroy all
  remcirc
end
quit
.endc
.end
