* Small-signal bench for {{ cell }} ({{ view }}), model section {{ corner }}
* .op (supply current), .ac (gain, input impedance -> S11, wide sweep for the -3 dB edge),
* .noise (NF with the source resistor's share separated), PSRR and reverse isolation.
* Bench elements only: the {{ rs }} ohm port, the supply, the {{ cload }} F load, and zero-AC probes.
.lib {{ model_lib }} {{ corner }}
.include {{ dut }}
* (no `.option klu` here: ngspice 45 has no .noise with KLU)

VDD vdd 0 dc {{ vdd }} ac 0
VSRC src 0 dc 0 ac 1
RS src in {{ rs }}
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}
* reverse-drive probe: a zero current source (open) unless switched on
IREV 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach t {{ temps | join(' ') }}
  reset
  option temp=$t
  op
  let idd = -i(vdd)
  let vout = v(out)
  wrdata {{ rundir }}/op_{$t}.txt idd vout

* forward: gain and input impedance over the band
  ac lin {{ npts }} {{ f_lo }} {{ f_hi }}
  let gain = mag(v(out)/v(in))
  let zin = v(in)/((v(src)-v(in))/{{ rs }})
  let zre = real(zin)
  let zim = imag(zin)
  wrdata {{ rundir }}/ac_{$t}.txt gain zre zim

* wide sweep for the upper -3 dB edge
  ac dec 40 {{ f_wide_lo }} {{ f_wide_hi }}
  let gainw = mag(v(out)/v(in))
  wrdata {{ rundir }}/acw_{$t}.txt gainw

* noise: total output noise and the source resistor's share; NF's reference puts the source
* at {{ nf_ref_k }} K whatever the simulation temperature: its share scales as sqrt(T_ref / T)
  noise v(out) VSRC lin {{ npts }} {{ f_lo }} {{ f_hi }} 1
* the spectral-density plot is the one before the integrated-noise plot noise leaves current
  setplot previous
  let ntot = onoise_spectrum
  let nrs = onoise_rs
  let nrs_ref = onoise_rs * sqrt({{ nf_ref_k }} / ($t + 273.15))
  wrdata {{ rundir }}/noise_{$t}.txt ntot nrs nrs_ref

* PSRR: supply drive only
  alter VSRC ac = 0
  alter VDD ac = 1
  ac lin 1 {{ f_psrr }} {{ f_psrr }}
  let asup = mag(v(out))
  wrdata {{ rundir }}/psrr_{$t}.txt asup
  alter VDD ac = 0

* reverse isolation: drive the output, input terminated in the 50 ohm port
  alter IREV ac = 1m
  ac lin 1 {{ f_rev }} {{ f_rev }}
  let rev = mag(v(in)/v(out))
  wrdata {{ rundir }}/rev_{$t}.txt rev
  alter IREV ac = 0
  alter VSRC ac = 1
end
quit
.endc
.end
