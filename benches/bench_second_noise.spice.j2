* Second route for NF of {{ cell }} ({{ view }}), model section {{ corner }}
* at {{ temp }} C. The source resistor is made noiseless (noisy=0): .noise gives the DUT's own
* output noise alone, and the source's share is computed, not simulated, as 4 k T0 Rs |H|^2 at
* T0 = {{ nf_ref_k }} K, H = V(OUT)/V(source EMF) from .ac (F = 1 + N_dut / (4 k T0 Rs |H|^2)).
.lib {{ model_lib }} {{ corner }}
.include {{ dut }}
* (no `.option klu`: ngspice 45 has no .noise with KLU)

VDD vdd 0 dc {{ vdd }}
VSRC src 0 dc 0 ac 1
RS src in {{ rs }} noisy=0
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option temp={{ temp }}
ac lin {{ npts }} {{ f_lo }} {{ f_hi }}
let hre = real(v(out))
let him = imag(v(out))
wrdata {{ rundir }}/h.txt hre him
noise v(out) VSRC lin {{ npts }} {{ f_lo }} {{ f_hi }} 1
setplot previous
let ndut = onoise_spectrum
wrdata {{ rundir }}/ndut.txt ndut
quit
.endc
.end
