# lna_fb: two-tone bench convergence

Made by `make two_tone_study` (`python -m zaslimlna.two_tone_study`, variants in benches/two_tone_study.yaml) on the post view at SS -40 C: the bench's two-tone record alone, each variant changing the settings it names (lna_benches.yaml two_tone otherwise).

| variant | IM3 lower (uV) | IM3 upper (uV) | split (dB) | IIP3 worse side (dBm) | IIP3 mean of sides (dBm) | run (s) |
|---|---|---|---|---|---|---|
| reltol 1e-3 (ngspice's default), settle 50 ns | 133.08 | 96.19 | 2.82 | -2.897 | -2.249 | 85 |
| reltol 1e-4, settle 50 ns | 111.03 | 120.19 | 0.69 | -2.467 | -2.298 | 95 |
| reltol 1e-5, settle 50 ns | 111.96 | 118.85 | 0.52 | -2.424 | -2.297 | 169 |
| reltol 1e-6, trtol 7 (steps leave the grid) | 98.60 | 105.35 | 0.58 | -1.895 | -1.753 | 141 |
| reltol 1e-6, trtol 50, settle 50 ns | 112.23 | 118.88 | 0.50 | -2.421 | -2.298 | 140 |
| reltol 1e-5, tstep 12.5 ps, settle 50 ns | 112.50 | 119.03 | 0.49 | -2.420 | -2.300 | 260 |
| reltol 1e-5, settle 100 ns | 113.50 | 116.21 | 0.20 | -2.325 | -2.274 | 154 |
| reltol 1e-5, settle 150 ns | 112.09 | 118.71 | 0.50 | -2.418 | -2.295 | 162 |
| reltol 1e-5, settle 200 ns (the bench) | 113.02 | 116.99 | 0.30 | -2.354 | -2.280 | 251 |
| reltol 1e-5, settle 300 ns | 112.67 | 117.39 | 0.36 | -2.369 | -2.281 | 250 |
| reltol 1e-6, settle 200 ns (the bench tightened 10x) | 113.22 | 116.31 | 0.23 | -2.327 | -2.269 | 214 |
