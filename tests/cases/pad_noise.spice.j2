* Matched resistive T-pad, {{ loss_db }} dB, between a 50 ohm source and a noiseless 50 ohm load.
* At 290 K its NF equals its loss; at temperature T, F = 1 + (L - 1) T / 290.
VSRC src 0 dc 0 ac 1
RS src in 50
R1 in mid {{ r_series }}
R2 mid 0 {{ r_shunt }}
R3 mid out {{ r_series }}
RL out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
foreach t {{ temps | join(' ') }}
  reset
  option temp=$t
  noise v(out) VSRC lin 3 1e6 1e9 1
  setplot previous
  let ntot = onoise_spectrum
  let nrs = onoise_rs
  wrdata noise_{$t}.txt ntot nrs
end
quit
.endc
.end
