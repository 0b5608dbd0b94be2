# lna_fb: sign-off report (full form)

Made by `make signoff CELL=lna_fb FORM=full`; figures from the JSON files in build/lna_fb/.

## Layout

- Bounding box 166.06 x 107.78 um = 17898 um2 = 0.01790 mm2 (guard ring and bypass capacitor included)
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
| hrhc | 12058 -> 820 | 18791 -> 6954 | 4539 -> 1152 | yes |
| lrlc | 12058 -> 820 | 18791 -> 6954 | 4136 -> 1128 | yes |
| nom | 12058 -> 820 | 18791 -> 6954 | 4452 -> 1128 | yes |

Supply paths of the input devices (sources shorted, to the pin): the DC resistance read from the RC netlist against squares x sheet resistance counted on the layout (squares.py, the tech file's values; gate: within 30%).

| style | path | RC netlist (ohm) | squares (ohm) | difference |
|---|---|---|---|---|
| hrhc | nfet_01v8_lvt sources -> VSS | 0.89 | 0.87 | +2.3% |
| hrhc | pfet_01v8_lvt sources -> VDD | 4.39 | 4.22 | +4.1% |
| lrlc | nfet_01v8_lvt sources -> VSS | 0.29 | 0.29 | -0.0% |
| lrlc | pfet_01v8_lvt sources -> VDD | 2.02 | 1.94 | +4.1% |
| nom | nfet_01v8_lvt sources -> VSS | 0.54 | 0.53 | +1.6% |
| nom | pfet_01v8_lvt sources -> VDD | 2.93 | 2.82 | +4.1% |

MiM plate correction (signoff/mim_plates.py, signoff/stacked_tech.py): the views are extracted with capm in its place in Magic's planeorder, so the met4-over-met3 plate capacitance between a MiM's own plates is not added on top of the MiM. What that takes away, per net pair: Magic with the kit's tech file minus the flow's C-only view, against the met4-over-capm area times the tech file's met4-met3 plate capacitance (gate: within 10%).

| style | plates (nets) | met4 over capm (um2) | plate C (aF/um2) | Magic route (pF) | geometry route (pF) | difference |
|---|---|---|---|---|---|---|
| hrhc | GN|GP | 2809.0 | 191.00 | 0.5365 | 0.5365 | 0.00% |
| hrhc | GN|IN | 11556.2 | 191.00 | 2.2072 | 2.2072 | 0.00% |
| hrhc | VDD|VSS | 2464.5 | 191.00 | 0.4707 | 0.4707 | 0.00% |
| lrlc | GN|GP | 2809.0 | 57.60 | 0.1618 | 0.1618 | 0.00% |
| lrlc | GN|IN | 11556.2 | 57.60 | 0.6656 | 0.6656 | 0.00% |
| lrlc | VDD|VSS | 2464.5 | 57.60 | 0.1419 | 0.1420 | 0.00% |
| nom | GN|GP | 2809.0 | 84.03 | 0.2360 | 0.2360 | 0.00% |
| nom | GN|IN | 11556.2 | 84.03 | 0.9711 | 0.9711 | 0.00% |
| nom | VDD|VSS | 2464.5 | 84.03 | 0.2071 | 0.2071 | 0.00% |

Gate paths of the input devices (signoff/gate_res.py): from the gate terminals of the N fingers (1/N A into each, their mean voltage: the noise-equivalent series resistance) to the MiM top plate on the gate net. RC view: Magic's network, with the half-finger lump Magic hangs each gate terminal on (rs W/(2L)) replaced by the distributed in-channel part rs W/(3 L N) (fingers contacted at one end). Squares: the drawn poly (the channel poly fed uniformly), licon, li, metals and cuts solved on the GDS (signoff/gate_squares.py). Gate: within 30% (pass).

| style | device (gate -> plate) | fingers | RC network (ohm) | in-channel (ohm) | RC view (ohm) | squares (ohm) | difference |
|---|---|---|---|---|---|---|---|
| hrhc | MN (GN -> CIN) | 72 | 8.01 | 3.69 | 11.70 | 12.36 | -5.3% |
| lrlc | MN (GN -> CIN) | 72 | 3.05 | 2.79 | 5.84 | 6.31 | -7.3% |
| nom | MN (GN -> CIN) | 72 | 5.28 | 3.19 | 8.47 | 9.03 | -6.2% |
| hrhc | MP (GP -> CP) | 88 | 9.48 | 3.02 | 12.50 | 13.09 | -4.5% |
| lrlc | MP (GP -> CP) | 88 | 4.63 | 2.28 | 6.91 | 7.35 | -5.9% |
| nom | MP (GP -> CP) | 88 | 6.88 | 2.61 | 9.49 | 10.01 | -5.2% |

Where MN's squares count sits (nom, ohm): poly over the channel 3.20, licon_poly 2.11, met1 2.00, met2 0.54, poly 0.53, via 0.21, via3 0.14, via2 0.14, mcon 0.09, met4 0.05, li 0.03.

Where MP's squares count sits (nom, ohm): met2 3.43, poly over the channel 2.61, licon_poly 1.73, met1 1.19, poly 0.51, via2 0.14, via3 0.14, via 0.12, mcon 0.07, met4 0.05, li 0.02.

Capacitance per net (nom, fF): the C-only extraction, Magic's RC netlist as written (coupling moved to ground and partly counted twice, see docs/tool-notes.md), and the RC view (gate: within 10% of C-only).

| net | C-only | Magic RC as written | RC view | RC view vs C-only |
|---|---|---|---|---|
| BN | 6.5 | 9.1 | 6.6 | +1.7% |
| BP | 15.1 | 27.0 | 15.2 | +0.5% |
| GN | 131.8 | 167.9 | 132.6 | +0.6% |
| GP | 99.6 | 167.3 | 99.6 | +0.0% |
| IN | 194.3 | 214.6 | 194.3 | -0.0% |
| OUT | 197.8 | 306.6 | 199.8 | +1.1% |
| VDD | 260.5 | 392.1 | 260.6 | +0.0% |
| VSS | 529.2 | 908.3 | 532.3 | +0.6% |

## Pre- and post-layout figures

Worst over 0.3-0.9 GHz. post C-only = the benches on Magic's C-only netlist (diagnostic); post RC = on the RC view above (the view the check holds). A `-` is a figure the form does not run there (spec/lna.yaml forms).

| corner | view | idd_ma | gain_db | s11_db | nf_db | iip3_dbm | f3db_hi_ghz | psrr_db | rev_iso_db | p1db_dbm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | pre | 2.13 | 18.48 | -11.25 | 3.13 | -2.72 | 1.59 | 2.91 | -20.03 | -13.98 |
| tt -40 C | post C-only | 2.13 | 17.41 | -11.67 | 3.24 | -2.55 | 1.29 | 2.91 | -20.14 | -13.83 |
| tt -40 C | post RC | 2.10 | 16.98 | -12.64 | 3.64 | -2.58 | 1.22 | 3.56 | -20.45 | -13.93 |
| tt +27 C | pre | 2.37 | 17.88 | -11.99 | 4.12 | -3.14 | 1.55 | 3.23 | -20.21 | -14.28 |
| tt +27 C | post C-only | 2.37 | 16.77 | -12.44 | 4.27 | -2.78 | 1.27 | 3.22 | -20.32 | -13.95 |
| tt +27 C | post RC | 2.32 | 16.33 | -13.44 | 4.70 | -2.80 | 1.20 | 3.83 | -20.61 | -14.08 |
| tt +125 C | pre | 2.64 | 17.12 | -12.92 | 5.42 | -4.16 | 1.49 | 3.52 | -20.54 | -15.06 |
| tt +125 C | post C-only | 2.64 | 15.95 | -13.35 | 5.61 | -3.54 | 1.23 | 3.51 | -20.65 | -14.66 |
| tt +125 C | post RC | 2.58 | 15.51 | -13.80 | 6.06 | -3.52 | 1.18 | 4.05 | -20.93 | -14.77 |
| ss -40 C | pre | 1.91 | 18.00 | -11.82 | 3.25 | -2.76 | 1.50 | 2.52 | -19.98 | -13.99 |
| ss -40 C | post C-only | 1.90 | 16.36 | -12.47 | 3.44 | -2.41 | 1.18 | 2.49 | -20.08 | -13.70 |
| ss -40 C | post RC | 1.84 | 15.61 | -14.04 | 3.98 | -2.35 | 1.11 | 3.28 | -20.45 | -13.78 |
| ss +27 C | pre | 2.16 | 17.44 | -12.53 | 4.27 | -3.11 | 1.46 | 2.87 | -20.17 | -14.20 |
| ss +27 C | post C-only | 2.14 | 15.76 | -13.18 | 4.50 | -2.47 | 1.16 | 2.85 | -20.27 | -13.77 |
| ss +27 C | post RC | 2.07 | 15.01 | -13.61 | 5.08 | -2.36 | 1.10 | 3.59 | -20.62 | -13.83 |
| ss +125 C | pre | 2.41 | 16.68 | -13.45 | 5.59 | -3.99 | 1.41 | 3.18 | -20.51 | -14.85 |
| ss +125 C | post C-only | 2.39 | 14.95 | -12.32 | 5.88 | -2.95 | 1.14 | 3.16 | -20.60 | -14.12 |
| ss +125 C | post RC | 2.30 | 14.21 | -11.30 | 6.49 | -2.78 | 1.08 | 3.82 | -20.93 | -14.14 |
| ff -40 C | pre | 2.37 | 18.89 | -10.77 | 3.02 | -2.71 | 1.70 | 3.36 | -20.07 | -14.00 |
| ff -40 C | post C-only | 2.39 | 18.11 | -11.07 | 3.09 | -2.63 | 1.40 | 3.38 | -20.18 | -13.90 |
| ff -40 C | post RC | 2.36 | 17.86 | -11.68 | 3.38 | -2.70 | 1.32 | 3.94 | -20.44 | -14.00 |
| ff +27 C | pre | 2.61 | 18.27 | -11.51 | 3.99 | -3.24 | 1.65 | 3.62 | -20.24 | -14.44 |
| ff +27 C | post C-only | 2.63 | 17.45 | -11.85 | 4.09 | -3.00 | 1.36 | 3.63 | -20.35 | -14.20 |
| ff +27 C | post RC | 2.59 | 17.19 | -12.49 | 4.41 | -3.07 | 1.30 | 4.15 | -20.60 | -14.38 |
| ff +125 C | pre | 2.93 | 17.54 | -12.38 | 5.22 | -4.46 | 1.60 | 3.88 | -20.58 | -15.33 |
| ff +125 C | post C-only | 2.95 | 16.67 | -12.73 | 5.36 | -4.05 | 1.33 | 3.88 | -20.67 | -15.09 |
| ff +125 C | post RC | 2.90 | 16.41 | -13.35 | 5.69 | -4.09 | 1.28 | 4.36 | -20.91 | -15.21 |

Units: mA, dB, dB, dB, dBm, GHz, dB, dB, dBm. The check against spec/lna.yaml: `make check CELL=lna_fb FORM=full`.


## NF sensitivity to gate resistance and input capacitance

On the RC view at SS +125 C (hrhc), the small-signal bench on copies (zaslimlna/sensitivity.py): 5 ohm in series between each gate path's MiM top plate and the rest of its net, 0.1 pF from IN to ground; unchanged, the worst NF over the band is 6.485 dB. Second route: .ac transfers only, the amplifier's output noise held, the signal's transfer lowered and the added resistor's own 4kTR (within a factor 2).

| added | worst NF (dB) | change | per unit | second route | of it, the resistor's own noise |
|---|---|---|---|---|---|
| 5 ohm in GN (MN, at CIN's plate) | 6.792 | +0.307 dB | 0.0613 dB/ohm | 0.0775 dB/ohm | 0.0285 dB/ohm |
| 5 ohm in GP (MP, at CP's plate) | 6.522 | +0.037 dB | 0.0073 dB/ohm | 0.0065 dB/ohm | 0.0033 dB/ohm |
| 0.1 pF IN to ground | 6.541 | +0.056 dB | 0.0559 dB per 0.1 pF | - | - |

## Monte Carlo

Fixed-seed Monte Carlo (zaslimlna/mc.py, benches/bench_mc.spice.j2): 30 samples per run in the full form, seeds 20261216 to 20261245 (benches/lna_benches.yaml mc), each `setseed`, `mc_source`, then .op/.ac/.noise; every figure the worst over 0.3-0.9 GHz of its sample, as the small-signal bench folds it. The kit's `_mm` sections draw the mismatch (tt_mm: mismatch only, process typical; ff_mm/ss_mm/tt_mm: process plus mismatch, at the corner-temperature where the committed full form is worst for a row). Each row is held at mean -/+ 3 sigma (sample sigma) on its failing side against the limit in force, as `make check` holds it; a NaN sample or fewer than 30 samples fails. Worst sample = the failing side's extreme.

### pre

tt_mm +27 C: mismatch only, process typical.

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 17.895 | 0.142 | 17.651 | 18.148 | mean - 3 sigma = 17.470 | >= 14 | pass | 17.651 |
| nf_db | dB | 4.114 | 0.063 | 4.003 | 4.221 | mean + 3 sigma = 4.302 | <= 5.5 | pass | 4.221 |
| s11_db | dB | -11.968 | 0.177 | -12.228 | -11.596 | mean + 3 sigma = -11.436 | <= -10 | pass | -11.596 |
| idd_ma | mA | 2.389 | 0.100 | 2.231 | 2.556 | mean + 3 sigma = 2.688 | <= 3 | pass | 2.556 |

ss_mm +125 C: process plus mismatch where nf_db is worst (6.45, margin -17.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.697 | 0.123 | 16.483 | 16.921 | mean - 3 sigma = 16.328 | >= 14 | pass | 16.483 |
| nf_db | dB | 5.585 | 0.065 | 5.468 | 5.694 | mean + 3 sigma = 5.781 | <= 5.5 | MISS | 5.694 |
| s11_db | dB | -13.430 | 0.140 | -13.630 | -13.134 | mean + 3 sigma = -13.009 | <= -10 | pass | -13.134 |
| idd_ma | mA | 2.419 | 0.085 | 2.285 | 2.566 | mean + 3 sigma = 2.675 | <= 3 | pass | 2.566 |

ff_mm +125 C: process plus mismatch where idd_ma is worst (2.93, margin +2.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 17.544 | 0.086 | 17.391 | 17.705 | mean - 3 sigma = 17.287 | >= 14 | pass | 17.391 |
| nf_db | dB | 5.218 | 0.056 | 5.116 | 5.313 | mean + 3 sigma = 5.386 | <= 5.5 | pass | 5.313 |
| s11_db | dB | -12.369 | 0.108 | -12.527 | -12.135 | mean + 3 sigma = -12.044 | <= -10 | pass | -12.135 |
| idd_ma | mA | 2.948 | 0.096 | 2.796 | 3.115 | mean + 3 sigma = 3.236 | <= 3 | MISS | 3.115 |

ff_mm -40 C: process plus mismatch where s11_db is worst (-10.78, margin +7.8%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 18.885 | 0.139 | 18.633 | 19.124 | mean - 3 sigma = 18.468 | >= 14 | pass | 18.633 |
| nf_db | dB | 3.012 | 0.056 | 2.915 | 3.109 | mean + 3 sigma = 3.180 | <= 5.5 | pass | 3.109 |
| s11_db | dB | -10.745 | 0.188 | -11.029 | -10.358 | mean + 3 sigma = -10.182 | <= -10 | pass | -10.358 |
| idd_ma | mA | 2.388 | 0.116 | 2.203 | 2.577 | mean + 3 sigma = 2.736 | <= 3 | pass | 2.577 |

### post RC

tt_mm +27 C: mismatch only, process typical.

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.330 | 0.156 | 15.937 | 16.603 | mean - 3 sigma = 15.862 | >= 14 | pass | 15.937 |
| nf_db | dB | 4.701 | 0.059 | 4.597 | 4.847 | mean + 3 sigma = 4.879 | <= 5.5 | pass | 4.847 |
| s11_db | dB | -13.453 | 0.168 | -13.861 | -13.108 | mean + 3 sigma = -12.950 | <= -10 | pass | -13.108 |
| idd_ma | mA | 2.326 | 0.085 | 2.116 | 2.498 | mean + 3 sigma = 2.579 | <= 3 | pass | 2.498 |

ss_mm +125 C: process plus mismatch where nf_db is worst (6.45, margin -17.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 14.211 | 0.138 | 13.863 | 14.456 | mean - 3 sigma = 13.798 | >= 14 | MISS | 13.863 |
| nf_db | dB | 6.483 | 0.061 | 6.372 | 6.631 | mean + 3 sigma = 6.665 | <= 5.5 | MISS | 6.631 |
| s11_db | dB | -11.275 | 0.232 | -11.748 | -10.753 | mean + 3 sigma = -10.580 | <= -10 | pass | -10.753 |
| idd_ma | mA | 2.304 | 0.071 | 2.127 | 2.449 | mean + 3 sigma = 2.517 | <= 3 | pass | 2.449 |

ff_mm +125 C: process plus mismatch where idd_ma is worst (2.93, margin +2.3%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.410 | 0.105 | 16.142 | 16.596 | mean - 3 sigma = 16.093 | >= 14 | pass | 16.142 |
| nf_db | dB | 5.690 | 0.055 | 5.593 | 5.827 | mean + 3 sigma = 5.854 | <= 5.5 | MISS | 5.827 |
| s11_db | dB | -13.354 | 0.103 | -13.613 | -13.158 | mean + 3 sigma = -13.047 | <= -10 | pass | -13.158 |
| idd_ma | mA | 2.902 | 0.084 | 2.684 | 3.058 | mean + 3 sigma = 3.154 | <= 3 | MISS | 3.058 |

ff_mm -40 C: process plus mismatch where s11_db is worst (-10.78, margin +7.8%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 17.864 | 0.170 | 17.433 | 18.157 | mean - 3 sigma = 17.353 | >= 14 | pass | 17.433 |
| nf_db | dB | 3.383 | 0.053 | 3.290 | 3.515 | mean + 3 sigma = 3.543 | <= 5.5 | pass | 3.515 |
| s11_db | dB | -11.695 | 0.179 | -12.144 | -11.337 | mean + 3 sigma = -11.158 | <= -10 | pass | -11.337 |
| idd_ma | mA | 2.361 | 0.100 | 2.114 | 2.562 | mean + 3 sigma = 2.660 | <= 3 | pass | 2.562 |

Gain and NF over the 30 samples of tt_mm_27, pre and post RC overlaid (dashed: mean -/+ 3 sigma, the side held): ![Monte Carlo histogram](mc_hist.svg)

## Skewed sections (informative, gate nothing): sf: fast NMOS, slow PMOS; fs: slow NMOS, fast PMOS

The kit's skewed model sections sf, fs at -40, +27, +125 C, both benches, pre and post RC (extraction style sf with nom, fs with nom); which device each slows is read from the model (spec/lna.yaml skewed_corners, re-measured by tests/test_skew_sections.py). Worst = the failing side of the figure's row, over the sections x temperatures; the binding worst is the table above's, over its corners, pre and post RC. These figures gate nothing: `make check` holds the binding corners only.

| figure | unit | limit | binding worst | skewed worst, pre | skewed worst, post RC |
|---|---|---|---|---|---|
| nf_db | dB | <= 5.5 | 6.49 (ss +125 C post) | 5.47 (fs +125 C) | 6.12 (fs +125 C) |
| s11_db | dB | <= -10 | -10.77 (ff -40 C pre) | -11.12 (sf -40 C) | -12.51 (sf -40 C) |
| gain_db | dB | >= 14 | 14.21 (ss +125 C post) | 16.86 (fs +125 C) | 15.28 (fs +125 C) |
| idd_ma | mA | <= 3 | 2.93 (ff +125 C pre) | 2.74 (fs +125 C) | 2.69 (fs +125 C) |
| iip3_dbm | dBm | >= -10 | -4.46 (ff +125 C pre) | -5.71 (fs +125 C) | -5.08 (fs +125 C) |
| f3db_hi_ghz | GHz | >= 1.2 | 1.08 (ss +125 C post) | 1.51 (fs +125 C) | 1.18 (sf +125 C) |
| rev_iso_db | dB | - | -19.98 (ss -40 C pre) | -19.98 (sf -40 C) | -20.39 (sf -40 C) |
| psrr_db | dB | - | 2.52 (ss -40 C pre) | 2.44 (sf -40 C) | 3.09 (sf -40 C) |
| p1db_dbm | dBm | - | -15.33 (ff +125 C pre) | -15.59 (fs +125 C) | -15.35 (fs +125 C) |
