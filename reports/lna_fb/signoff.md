# lna_fb: sign-off report (full form)

Made by `make signoff CELL=lna_fb FORM=full`; figures from the JSON files in build/lna_fb/.

## Layout

- Bounding box 165.56 x 107.78 um = 17844 um2 = 0.01784 mm2 (guard ring and bypass capacitor included)
- Magic DRC, full deck: 0 errors
- KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors
- Guard ring closed around the input device: yes
- LVS (netgen, extracted vs schematic): pass: circuits match uniquely, no property errors, pins matched, no own black box; property errors: none; pins: matched

Extracted devices (fingers extract as nf=1 devices; netgen merges them):

| device | extracted | schematic |
|---|---|---|
| sky130_fd_pr__cap_mim_m3_1 | 3 | 3 |
| sky130_fd_pr__nfet_01v8_lvt | 76 | 3 |
| sky130_fd_pr__pfet_01v8_lvt | 92 | 2 |
| sky130_fd_pr__res_high_po_0p35 | 2 | 2 |
| sky130_fd_pr__res_high_po_2p85 | 1 | 1 |

## Extraction: RC view

Post-layout = Magic's RC extraction (extresist, substrate left out) with Magic's own capacitances put back (rc_restore.py) and quick internal nodes eliminated, exact at DC (rc_reduce.py). Each model section is simulated with the extraction style spec/lna.yaml pairs with it: tt with nom, ss with hrhc, ff with lrlc, sf with nom, fs with nom.

| style | nodes (Magic -> view) | resistors | capacitors | RC view devices = C-only view's |
|---|---|---|---|---|
| hrhc | 12106 -> 817 | 18835 -> 6978 | 5358 -> 1152 | yes |
| lrlc | 12106 -> 817 | 18835 -> 6978 | 5278 -> 1152 | yes |
| nom | 12106 -> 817 | 18835 -> 6978 | 5349 -> 1152 | yes |

Supply paths of the input devices (sources shorted, to the pin): the DC resistance read from the RC netlist against squares x sheet resistance counted on the layout (squares.py, the tech file's values; gate: within 30%).

| style | path | RC netlist (ohm) | squares (ohm) | difference |
|---|---|---|---|---|
| hrhc | nfet_01v8_lvt sources -> VSS | 0.89 | 0.87 | +2.2% |
| hrhc | pfet_01v8_lvt sources -> VDD | 4.41 | 4.24 | +4.1% |
| lrlc | nfet_01v8_lvt sources -> VSS | 0.29 | 0.29 | -0.1% |
| lrlc | pfet_01v8_lvt sources -> VDD | 2.03 | 1.95 | +4.0% |
| nom | nfet_01v8_lvt sources -> VSS | 0.54 | 0.53 | +1.6% |
| nom | pfet_01v8_lvt sources -> VDD | 2.95 | 2.83 | +4.1% |

Capacitance per net (nom, fF): the C-only extraction, Magic's RC netlist as written (coupling moved to ground and partly counted twice, see docs/tool-notes.md), and the RC view (gate: within 10% of C-only).

| net | C-only | Magic RC as written | RC view | RC view vs C-only |
|---|---|---|---|---|
| BN | 6.5 | 9.1 | 6.6 | +1.7% |
| BP | 15.1 | 27.0 | 15.2 | +0.5% |
| GN | 1333.7 | 2572.6 | 1334.5 | +0.1% |
| GP | 331.3 | 630.8 | 331.4 | +0.0% |
| IN | 1165.4 | 2156.7 | 1165.4 | +0.0% |
| OUT | 197.8 | 306.6 | 199.8 | +1.1% |
| VDD | 468.3 | 599.9 | 468.3 | +0.0% |
| VSS | 736.2 | 3521.0 | 739.4 | +0.4% |

## Pre- and post-layout figures

Worst over 0.3-0.9 GHz. post C-only = the benches on Magic's C-only netlist (diagnostic); post RC = on the RC view above (the view the check holds). A `-` is a figure the form does not run there (spec/lna.yaml forms).

| corner | view | idd_ma | gain_db | s11_db | nf_db | iip3_dbm | f3db_hi_ghz | psrr_db | rev_iso_db | p1db_dbm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | pre | 2.13 | 18.47 | -11.25 | 3.13 | -2.77 | 1.59 | 2.93 | -20.02 | -14.02 |
| tt -40 C | post C-only | 2.13 | 17.43 | -11.94 | 3.23 | -2.89 | 1.29 | 3.14 | -20.12 | -13.84 |
| tt -40 C | post RC | 2.10 | 16.99 | -12.94 | 3.63 | -2.93 | 1.22 | 3.78 | -20.43 | -13.95 |
| tt +27 C | pre | 2.37 | 17.87 | -12.00 | 4.12 | -3.18 | 1.55 | 3.24 | -20.20 | -14.31 |
| tt +27 C | post C-only | 2.37 | 16.79 | -12.75 | 4.26 | -2.96 | 1.26 | 3.45 | -20.30 | -13.95 |
| tt +27 C | post RC | 2.32 | 16.34 | -13.79 | 4.69 | -2.99 | 1.20 | 4.05 | -20.60 | -14.11 |
| tt +125 C | pre | 2.64 | 17.11 | -12.92 | 5.42 | -4.19 | 1.49 | 3.53 | -20.54 | -15.07 |
| tt +125 C | post C-only | 2.64 | 15.97 | -13.70 | 5.59 | -3.62 | 1.23 | 3.73 | -20.63 | -14.66 |
| tt +125 C | post RC | 2.58 | 15.52 | -13.88 | 6.04 | -3.61 | 1.17 | 4.26 | -20.91 | -14.77 |
| ss -40 C | pre | 1.91 | 17.99 | -11.82 | 3.25 | -2.84 | 1.50 | 2.53 | -19.98 | -14.07 |
| ss -40 C | post C-only | 1.90 | 16.40 | -13.13 | 3.41 | -2.93 | 1.18 | 2.99 | -20.05 | -13.73 |
| ss -40 C | post RC | 1.84 | 15.66 | -14.85 | 3.95 | -2.86 | 1.11 | 3.76 | -20.41 | -13.83 |
| ss +27 C | pre | 2.16 | 17.43 | -12.54 | 4.27 | -3.17 | 1.46 | 2.88 | -20.16 | -14.25 |
| ss +27 C | post C-only | 2.14 | 15.81 | -13.92 | 4.47 | -2.78 | 1.16 | 3.34 | -20.23 | -13.78 |
| ss +27 C | post RC | 2.07 | 15.07 | -13.81 | 5.05 | -2.69 | 1.10 | 4.05 | -20.59 | -13.87 |
| ss +125 C | pre | 2.41 | 16.68 | -13.46 | 5.60 | -4.03 | 1.41 | 3.19 | -20.51 | -14.87 |
| ss +125 C | post C-only | 2.39 | 15.00 | -12.49 | 5.84 | -3.13 | 1.14 | 3.63 | -20.57 | -14.13 |
| ss +125 C | post RC | 2.30 | 14.27 | -11.45 | 6.45 | -2.98 | 1.08 | 4.27 | -20.89 | -14.19 |
| ff -40 C | pre | 2.37 | 18.88 | -10.78 | 3.02 | -2.75 | 1.70 | 3.38 | -20.07 | -14.04 |
| ff -40 C | post C-only | 2.39 | 18.12 | -11.24 | 3.09 | -2.81 | 1.40 | 3.54 | -20.17 | -13.91 |
| ff -40 C | post RC | 2.36 | 17.87 | -11.86 | 3.38 | -2.89 | 1.32 | 4.10 | -20.43 | -14.04 |
| ff +27 C | pre | 2.61 | 18.26 | -11.52 | 3.99 | -3.26 | 1.65 | 3.63 | -20.24 | -14.45 |
| ff +27 C | post C-only | 2.63 | 17.46 | -12.05 | 4.08 | -3.08 | 1.36 | 3.79 | -20.34 | -14.19 |
| ff +27 C | post RC | 2.59 | 17.20 | -12.71 | 4.40 | -3.16 | 1.30 | 4.31 | -20.59 | -14.39 |
| ff +125 C | pre | 2.93 | 17.53 | -12.39 | 5.23 | -4.49 | 1.60 | 3.89 | -20.57 | -15.33 |
| ff +125 C | post C-only | 2.95 | 16.69 | -12.96 | 5.35 | -4.05 | 1.33 | 4.04 | -20.66 | -15.09 |
| ff +125 C | post RC | 2.90 | 16.41 | -13.59 | 5.68 | -4.10 | 1.27 | 4.51 | -20.90 | -15.21 |

Units: mA, dB, dB, dB, dBm, GHz, dB, dB, dBm. The check against spec/lna.yaml: `make check CELL=lna_fb FORM=full`.

## Monte Carlo

Fixed-seed Monte Carlo (zaslimlna/mc.py, benches/bench_mc.spice.j2): 30 samples per run in the full form, seeds 20261216 to 20261245 (benches/lna_benches.yaml mc), each `setseed`, `mc_source`, then .op/.ac/.noise; every figure the worst over 0.3-0.9 GHz of its sample, as the small-signal bench folds it. The kit's `_mm` sections draw the mismatch (tt_mm: mismatch only, process typical; ff_mm/ss_mm/tt_mm: process plus mismatch, at the corner-temperature where the committed full form is worst for a row). Each row is held at mean -/+ 3 sigma (sample sigma) on its failing side against the limit in force, as `make check` holds it; a NaN sample or fewer than 30 samples fails. Worst sample = the failing side's extreme.

### pre

tt_mm +27 C: mismatch only, process typical.

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 17.888 | 0.142 | 17.645 | 18.142 | mean - 3 sigma = 17.463 | >= 14 | pass | 17.645 |
| nf_db | dB | 4.116 | 0.063 | 4.006 | 4.223 | mean + 3 sigma = 4.305 | <= 5.5 | pass | 4.223 |
| s11_db | dB | -11.975 | 0.177 | -12.235 | -11.604 | mean + 3 sigma = -11.444 | <= -10 | pass | -11.604 |
| idd_ma | mA | 2.389 | 0.100 | 2.231 | 2.556 | mean + 3 sigma = 2.688 | <= 3 | pass | 2.556 |

ss_mm +125 C: process plus mismatch where nf_db is worst (6.45, margin -17.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.690 | 0.123 | 16.476 | 16.914 | mean - 3 sigma = 16.321 | >= 14 | pass | 16.476 |
| nf_db | dB | 5.588 | 0.065 | 5.471 | 5.698 | mean + 3 sigma = 5.784 | <= 5.5 | MISS | 5.698 |
| s11_db | dB | -13.437 | 0.140 | -13.636 | -13.140 | mean + 3 sigma = -13.016 | <= -10 | pass | -13.140 |
| idd_ma | mA | 2.419 | 0.085 | 2.285 | 2.566 | mean + 3 sigma = 2.675 | <= 3 | pass | 2.566 |

ff_mm +125 C: process plus mismatch where idd_ma is worst (2.93, margin +2.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 17.537 | 0.086 | 17.384 | 17.698 | mean - 3 sigma = 17.280 | >= 14 | pass | 17.384 |
| nf_db | dB | 5.221 | 0.056 | 5.119 | 5.316 | mean + 3 sigma = 5.389 | <= 5.5 | pass | 5.316 |
| s11_db | dB | -12.375 | 0.108 | -12.533 | -12.142 | mean + 3 sigma = -12.051 | <= -10 | pass | -12.142 |
| idd_ma | mA | 2.948 | 0.096 | 2.796 | 3.115 | mean + 3 sigma = 3.236 | <= 3 | MISS | 3.115 |

ff_mm -40 C: process plus mismatch where s11_db is worst (-10.78, margin +7.8%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 18.879 | 0.139 | 18.626 | 19.119 | mean - 3 sigma = 18.461 | >= 14 | pass | 18.626 |
| nf_db | dB | 3.014 | 0.056 | 2.917 | 3.111 | mean + 3 sigma = 3.182 | <= 5.5 | pass | 3.111 |
| s11_db | dB | -10.752 | 0.188 | -11.036 | -10.365 | mean + 3 sigma = -10.189 | <= -10 | pass | -10.365 |
| idd_ma | mA | 2.388 | 0.116 | 2.203 | 2.577 | mean + 3 sigma = 2.736 | <= 3 | pass | 2.577 |

### post RC

tt_mm +27 C: mismatch only, process typical.

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.345 | 0.135 | 16.054 | 16.589 | mean - 3 sigma = 15.939 | >= 14 | pass | 16.054 |
| nf_db | dB | 4.688 | 0.051 | 4.593 | 4.794 | mean + 3 sigma = 4.842 | <= 5.5 | pass | 4.794 |
| s11_db | dB | -13.798 | 0.152 | -14.180 | -13.558 | mean + 3 sigma = -13.342 | <= -10 | pass | -13.558 |
| idd_ma | mA | 2.329 | 0.072 | 2.162 | 2.442 | mean + 3 sigma = 2.545 | <= 3 | pass | 2.442 |

ss_mm +125 C: process plus mismatch where nf_db is worst (6.45, margin -17.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 14.275 | 0.121 | 14.010 | 14.490 | mean - 3 sigma = 13.912 | >= 14 | MISS | 14.010 |
| nf_db | dB | 6.441 | 0.053 | 6.342 | 6.551 | mean + 3 sigma = 6.601 | <= 5.5 | MISS | 6.551 |
| s11_db | dB | -11.439 | 0.210 | -11.800 | -10.937 | mean + 3 sigma = -10.810 | <= -10 | pass | -10.937 |
| idd_ma | mA | 2.308 | 0.061 | 2.165 | 2.403 | mean + 3 sigma = 2.492 | <= 3 | pass | 2.403 |

ff_mm +125 C: process plus mismatch where idd_ma is worst (2.93, margin +2.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.421 | 0.094 | 16.244 | 16.589 | mean - 3 sigma = 16.139 | >= 14 | pass | 16.244 |
| nf_db | dB | 5.679 | 0.049 | 5.593 | 5.772 | mean + 3 sigma = 5.825 | <= 5.5 | MISS | 5.772 |
| s11_db | dB | -13.597 | 0.090 | -13.817 | -13.446 | mean + 3 sigma = -13.327 | <= -10 | pass | -13.446 |
| idd_ma | mA | 2.906 | 0.073 | 2.744 | 3.023 | mean + 3 sigma = 3.124 | <= 3 | MISS | 3.023 |

ff_mm -40 C: process plus mismatch where s11_db is worst (-10.78, margin +7.8%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 17.872 | 0.146 | 17.561 | 18.135 | mean - 3 sigma = 17.433 | >= 14 | pass | 17.561 |
| nf_db | dB | 3.377 | 0.046 | 3.292 | 3.471 | mean + 3 sigma = 3.514 | <= 5.5 | pass | 3.471 |
| s11_db | dB | -11.880 | 0.157 | -12.280 | -11.626 | mean + 3 sigma = -11.408 | <= -10 | pass | -11.626 |
| idd_ma | mA | 2.362 | 0.084 | 2.170 | 2.497 | mean + 3 sigma = 2.615 | <= 3 | pass | 2.497 |

Gain and NF over the 30 samples of tt_mm_27, pre and post RC overlaid (dashed: mean -/+ 3 sigma, the side held): ![Monte Carlo histogram](mc_hist.svg)

## Skewed sections (informative, gate nothing): sf: fast NMOS, slow PMOS; fs: slow NMOS, fast PMOS

The kit's skewed model sections sf, fs at -40, +27, +125 C, both benches, pre and post RC (extraction style sf with nom, fs with nom); which device each slows is read from the model (spec/lna.yaml skewed_corners, re-measured by tests/test_skew_sections.py). Worst = the failing side of the figure's row, over the sections x temperatures; the binding worst is the table above's, over its corners, pre and post RC. These figures gate nothing: `make check` holds the binding corners only.

| figure | unit | limit | binding worst | skewed worst, pre | skewed worst, post RC |
|---|---|---|---|---|---|
| nf_db | dB | <= 5.5 | 6.45 (ss +125 C post) | 5.47 (fs +125 C) | 6.11 (fs +125 C) |
| s11_db | dB | <= -10 | -10.78 (ff -40 C pre) | -11.13 (sf -40 C) | -12.81 (sf -40 C) |
| gain_db | dB | >= 14 | 14.27 (ss +125 C post) | 16.85 (fs +125 C) | 15.30 (fs +125 C) |
| idd_ma | mA | <= 3 | 2.93 (ff +125 C pre) | 2.74 (fs +125 C) | 2.69 (fs +125 C) |
| iip3_dbm | dBm | >= -10 | -4.49 (ff +125 C pre) | -5.73 (fs +125 C) | -5.14 (fs +125 C) |
| f3db_hi_ghz | GHz | >= 1.2 | 1.08 (ss +125 C post) | 1.51 (fs +125 C) | 1.18 (sf +125 C) |
| rev_iso_db | dB | - | -19.98 (ss -40 C pre) | -19.98 (sf -40 C) | -20.38 (sf -40 C) |
| psrr_db | dB | - | 2.53 (ss -40 C pre) | 2.45 (sf -40 C) | 3.31 (sf -40 C) |
| p1db_dbm | dBm | - | -15.33 (ff +125 C pre) | -15.59 (fs +125 C) | -15.35 (fs +125 C) |
