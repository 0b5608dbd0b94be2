* Two-tone bench for {{ cell }} ({{ view }}), model section {{ corner }}
* Tones {{ f1 }} and {{ f2 }} Hz, both integer multiples of {{ fbase }} Hz, so the last
* 1/fbase of the .tran is a coherent record (rectangular window, no leakage).
* Each tone's available power from the 50 ohm port is {{ pin_dbm }} dBm.
* Then a single-tone sweep at {{ f_p1 }} Hz for the input 1 dB compression point, its record
* after {{ p1_tstart }} s.
.lib {{ model_lib }} {{ corner }}
.include {{ dut }}
* KLU: the RC view's resistor network factors several times faster than with Sparse 1.3
.option klu

VDD vdd 0 dc {{ vdd }}
VSRC src 0 dc 0 sin(0 {{ vamp }} {{ f1 }}) 
VSRC2 src2 src dc 0 sin(0 {{ vamp }} {{ f2 }})
RS src2 in {{ rs }}
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach t {{ temps | join(' ') }}
  reset
  option temp=$t
* the IM3 products sit 55 dB under the tones: Newton held to reltol {{ reltol }}; trtol
* {{ trtol }} keeps every step on the tstep grid, so linearize interpolates nothing
  option reltol={{ reltol }} trtol={{ trtol }}
  tran {{ tstep }} {{ tstop }} {{ tstart }} {{ tstep }}
  linearize v(out) v(in)
  let vo = v(out)
  wrdata {{ rundir }}/tran_{$t}.txt vo
end
* single-tone compression sweep for P1dB: one tone at {{ f_p1 }} Hz, EMF amplitudes from the list
foreach t {{ temps | join(' ') }}
  foreach a {{ p1_amps | join(' ') }}
    reset
    option temp=$t
    alter @VSRC[sin] = [ 0 $a {{ f_p1 }} ]
    alter @VSRC2[sin] = [ 0 0 {{ f2 }} ]
    tran {{ tstep }} {{ p1_tstop }} {{ p1_tstart }} {{ tstep }}
    linearize v(out)
    let vo = v(out)
    wrdata {{ rundir }}/p1_{$t}_{$a}.txt vo
  end
end
quit
.endc
.end
