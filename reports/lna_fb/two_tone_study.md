# lna_fb: two-tone bench convergence

Made by `make two_tone_study` (`python -m zaslimlna.two_tone_study run`, variants in benches/two_tone_study.yaml, then `report`) at commit ae527e753eea, on the post view at SS -40 C: the bench's two-tone record alone, each variant changing the settings it names (lna_benches.yaml two_tone otherwise).

| variant | IM3 lower (uV) | IM3 upper (uV) | split (dB) | IIP3 worse side (dBm) | IIP3 mean of sides (dBm) | run (s) |
|---|---|---|---|---|---|---|
| reltol 1e-3 (ngspice's default), settle 50 ns | 370.52 | 243.31 | 3.65 | -6.541 | -5.723 | 128 |
| reltol 1e-4, settle 50 ns | 285.81 | 268.41 | 0.55 | -5.434 | -5.300 | 149 |
| reltol 1e-5, settle 50 ns | 279.93 | 267.19 | 0.40 | -5.348 | -5.248 | 161 |
| reltol 1e-6, trtol 7 (steps leave the grid) | 259.89 | 244.69 | 0.52 | -5.019 | -4.890 | 180 |
| reltol 1e-6, trtol 50, settle 50 ns | 280.11 | 267.44 | 0.40 | -5.346 | -5.246 | 122 |
| reltol 1e-5, tstep 12.5 ps, settle 50 ns | 281.15 | 268.45 | 0.40 | -5.356 | -5.257 | 236 |
| reltol 1e-5, settle 100 ns | 278.17 | 268.23 | 0.32 | -5.319 | -5.241 | 156 |
| reltol 1e-5, settle 150 ns | 278.93 | 267.99 | 0.35 | -5.331 | -5.245 | 214 |
| reltol 1e-5, settle 200 ns (the bench) | 278.33 | 268.29 | 0.32 | -5.322 | -5.243 | 246 |
| reltol 1e-5, settle 300 ns | 278.43 | 268.29 | 0.32 | -5.323 | -5.243 | 264 |
| reltol 1e-6, settle 200 ns (the bench tightened 10x) | 278.85 | 268.11 | 0.34 | -5.326 | -5.242 | 224 |
