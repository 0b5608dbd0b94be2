# lna_fb: sign-off report (full form)

Made by `make signoff CELL=lna_fb FORM=full` at commit 710583a4b1b0; figures from the JSON files in build/lna_fb/.

## Layout

- Bounding box 180.96 x 104.26 um = 18867 um2 = 0.01887 mm2 (guard ring and bypass capacitor included)
- Magic DRC, full deck: 0 errors
- KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors
- Guard ring closed around the input device: yes
- LVS (netgen, extracted vs schematic): pass: circuits match uniquely, no property errors, pins matched, no own black box, ports in the order of params/lna_fb.yaml pins (10 netlists); property errors: none; pins: matched

Extracted devices (fingers extract as nf=1 devices; netgen merges them):

| device | extracted | schematic |
|---|---|---|
| sky130_fd_pr__cap_mim_m3_1 | 4 | 4 |
| sky130_fd_pr__nfet_01v8_lvt | 92 | 2 |
| sky130_fd_pr__pfet_01v8_lvt | 72 | 1 |
| sky130_fd_pr__res_high_po_0p35 | 14 | 14 |
| sky130_fd_pr__res_high_po_2p85 | 1 | 1 |

## Extraction: RC view

Post-layout = Magic's RC extraction (extresist, substrate left out) with Magic's own capacitances put back (rc_restore.py) and quick internal nodes eliminated, exact at DC (rc_reduce.py). Each model section is simulated with the extraction style spec/lna.yaml pairs with it: tt with nom, ss with hrhc, ff with lrlc, sf with nom, fs with nom.

| style | nodes (Magic -> view) | resistors | capacitors | RC view devices = C-only view's |
|---|---|---|---|---|
| hrhc | 16144 -> 912 | 25204 -> 8837 | 5481 -> 1892 | yes |
| lrlc | 16144 -> 912 | 25204 -> 8837 | 4629 -> 1892 | yes |
| nom | 16144 -> 912 | 25204 -> 8837 | 4716 -> 1892 | yes |

Supply paths of the input devices (sources shorted, to the pin): the DC resistance read from the RC netlist against squares x sheet resistance counted on the layout (squares.py, the tech file's values; gate: within 30%).

| style | path | RC netlist (ohm) | squares (ohm) | difference |
|---|---|---|---|---|
| hrhc | nfet_01v8_lvt sources -> VSS | 0.73 | 0.67 | +9.1% |
| hrhc | pfet_01v8_lvt sources -> VDD | 2.10 | 1.85 | +13.5% |
| lrlc | nfet_01v8_lvt sources -> VSS | 0.30 | 0.28 | +7.0% |
| lrlc | pfet_01v8_lvt sources -> VDD | 0.92 | 0.81 | +13.2% |
| nom | nfet_01v8_lvt sources -> VSS | 0.50 | 0.46 | +8.4% |
| nom | pfet_01v8_lvt sources -> VDD | 1.48 | 1.30 | +13.5% |

MiM plate correction (signoff/mim_plates.py, signoff/stacked_tech.py): the views are extracted with capm in its place in Magic's planeorder, so the met4-over-met3 plate capacitance between a MiM's own plates is not added on top of the MiM. What that takes away, per net pair: Magic with the kit's tech file minus the flow's C-only view, against the met4-over-capm area times the tech file's met4-met3 plate capacitance (gate: within 10%).

| style | plates (nets) | met4 over capm (um2) | plate C (aF/um2) | Magic route (pF) | geometry route (pF) | difference |
|---|---|---|---|---|---|---|
| hrhc | FB|IN | 1521.0 | 191.00 | 0.2905 | 0.2905 | 0.00% |
| hrhc | GN|IN | 10000.0 | 191.00 | 1.9100 | 1.9100 | 0.00% |
| hrhc | GP|IN | 4032.2 | 191.00 | 0.7702 | 0.7702 | 0.00% |
| hrhc | VDD|VSS | 1521.0 | 191.00 | 0.2912 | 0.2905 | 0.25% |
| lrlc | FB|IN | 1521.0 | 57.60 | 0.0876 | 0.0876 | 0.00% |
| lrlc | GN|IN | 10000.0 | 57.60 | 0.5760 | 0.5760 | 0.00% |
| lrlc | GP|IN | 4032.2 | 57.60 | 0.2323 | 0.2323 | 0.00% |
| lrlc | VDD|VSS | 1521.0 | 57.60 | 0.0881 | 0.0876 | 0.59% |
| nom | FB|IN | 1521.0 | 84.03 | 0.1278 | 0.1278 | 0.00% |
| nom | GN|IN | 10000.0 | 84.03 | 0.8403 | 0.8403 | 0.00% |
| nom | GP|IN | 4032.2 | 84.03 | 0.3388 | 0.3388 | 0.00% |
| nom | VDD|VSS | 1521.0 | 84.03 | 0.1284 | 0.1278 | 0.47% |

Gate paths of the input devices (signoff/gate_res.py): from the gate terminals of the N fingers (1/N A into each, their mean voltage: the noise-equivalent series resistance) to the MiM top plate on the gate net. RC view: Magic's network, with the half-finger lump Magic hangs each gate terminal on (rs W/(2L)) replaced by the distributed in-channel part rs W/(k L N) (k = 3 for fingers contacted at one end, 12 at both). Squares: the drawn poly (the channel poly fed uniformly), licon, li, metals and cuts solved on the GDS (signoff/gate_squares.py). Gate: the routes within 30% of each other (pass), and both at most the sizing's budget per gate path (pass).

| style | device (gate -> plate) | fingers, ends | RC network (ohm) | in-channel (ohm) | RC view (ohm) | squares (ohm) | difference | budget (ohm) |
|---|---|---|---|---|---|---|---|---|
| hrhc | MN (GN -> CIN) | 88, 2 | 0.92 | 0.75 | 1.67 | 1.82 | -7.9% | 3.94 |
| lrlc | MN (GN -> CIN) | 88, 2 | 0.29 | 0.57 | 0.86 | 0.98 | -11.7% | 3.94 |
| nom | MN (GN -> CIN) | 88, 2 | 0.58 | 0.65 | 1.23 | 1.36 | -9.6% | 3.94 |
| hrhc | MP (GP -> CP) | 72, 2 | 1.20 | 0.92 | 2.12 | 2.24 | -5.4% | 10.00 |
| lrlc | MP (GP -> CP) | 72, 2 | 0.44 | 0.70 | 1.13 | 1.23 | -7.5% | 10.00 |
| nom | MP (GP -> CP) | 72, 2 | 0.78 | 0.80 | 1.58 | 1.69 | -6.5% | 10.00 |

Where MN's squares count sits (nom, ohm): poly over the channel 0.66, poly 0.30, licon_poly 0.30, met4 0.03, mcon 0.03, via3 0.02, via 0.01, via2 0.01.

Where MP's squares count sits (nom, ohm): poly over the channel 0.81, poly 0.40, licon_poly 0.36, met4 0.04, mcon 0.04, via3 0.02, via2 0.01, via 0.01.

Capacitance per net (nom, fF): the C-only extraction, Magic's RC netlist as written (coupling moved to ground and partly counted twice, see docs/tool-notes.md), and the RC view (gate: within 10% of C-only).

| net | C-only | Magic RC as written | RC view | RC view vs C-only |
|---|---|---|---|---|
| BN | 27.5 | 41.4 | 27.7 | +0.8% |
| FB | 27.3 | 51.3 | 27.4 | +0.3% |
| GN | 110.4 | 153.3 | 111.8 | +1.2% |
| GP | 97.4 | 185.1 | 97.4 | +0.0% |
| IN | 321.0 | 398.9 | 321.0 | +0.0% |
| OUT | 158.1 | 265.3 | 160.1 | +1.3% |
| VDD | 230.1 | 363.0 | 230.2 | +0.0% |
| VSS | 490.9 | 978.8 | 494.9 | +0.8% |
| a_25001_17850 | 1.6 | 0.6 | 1.6 | +1.9% |
| a_25441_8096 | 1.5 | 0.6 | 1.6 | +1.7% |
| a_25881_17850 | 1.6 | 0.6 | 1.6 | +1.6% |
| a_26321_8096 | 1.5 | 0.6 | 1.6 | +1.7% |
| a_26761_17850 | 1.6 | 0.6 | 1.6 | +1.6% |
| a_27201_8096 | 1.6 | 0.6 | 1.6 | +1.6% |
| a_27641_17850 | 1.6 | 0.6 | 1.6 | +1.6% |

## Pre- and post-layout figures

Worst over 0.3-0.9 GHz. post C-only = the benches on Magic's C-only netlist (diagnostic); post RC = on the RC view above (the view the check holds).

| corner | view | idd_ma | gain_db | s11_db | nf_db | iip3_dbm | f3db_hi_ghz | psrr_db | rev_iso_db | p1db_dbm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | pre | 2.49 | 20.11 | -18.21 | 2.53 | -3.51 | 1.47 | 9.47 | -21.81 | -16.51 |
| tt -40 C | post C-only | 2.49 | 19.14 | -15.16 | 2.66 | -2.50 | 1.30 | 9.49 | -21.46 | -16.03 |
| tt -40 C | post RC | 2.53 | 18.94 | -15.45 | 2.77 | -2.87 | 1.27 | 9.57 | -21.60 | -16.29 |
| tt +27 C | pre | 2.62 | 19.30 | -19.18 | 3.46 | -3.56 | 1.43 | 9.74 | -21.99 | -16.24 |
| tt +27 C | post C-only | 2.62 | 18.29 | -14.21 | 3.64 | -2.38 | 1.27 | 9.76 | -21.62 | -15.65 |
| tt +27 C | post RC | 2.65 | 18.10 | -14.22 | 3.76 | -2.60 | 1.24 | 9.82 | -21.75 | -15.89 |
| tt +125 C | pre | 2.71 | 17.94 | -14.40 | 4.78 | -5.04 | 1.43 | 9.87 | -22.33 | -16.42 |
| tt +125 C | post C-only | 2.71 | 16.92 | -11.60 | 5.01 | -3.62 | 1.26 | 9.87 | -21.92 | -15.67 |
| tt +125 C | post RC | 2.73 | 16.74 | -11.47 | 5.13 | -3.67 | 1.24 | 9.93 | -22.04 | -15.85 |
| ss -40 C | pre | 2.39 | 19.83 | -19.00 | 2.56 | -6.26 | 1.41 | 9.09 | -21.78 | -18.16 |
| ss -40 C | post C-only | 2.37 | 18.47 | -14.22 | 2.75 | -4.56 | 1.23 | 9.12 | -21.22 | -17.28 |
| ss -40 C | post RC | 2.40 | 18.16 | -14.28 | 2.90 | -5.32 | 1.19 | 9.23 | -21.41 | -17.89 |
| ss +27 C | pre | 2.53 | 19.08 | -19.65 | 3.50 | -4.35 | 1.37 | 9.40 | -21.97 | -16.80 |
| ss +27 C | post C-only | 2.51 | 17.67 | -13.27 | 3.77 | -2.70 | 1.19 | 9.42 | -21.39 | -16.07 |
| ss +27 C | post RC | 2.53 | 17.38 | -13.09 | 3.92 | -3.20 | 1.16 | 9.51 | -21.57 | -16.43 |
| ss +125 C | pre | 2.63 | 18.02 | -15.04 | 4.82 | -4.57 | 1.33 | 9.59 | -22.33 | -16.50 |
| ss +125 C | post C-only | 2.61 | 16.55 | -11.30 | 5.15 | -2.51 | 1.16 | 9.60 | -21.68 | -15.53 |
| ss +125 C | post RC | 2.63 | 16.28 | -11.04 | 5.31 | -2.72 | 1.14 | 9.68 | -21.84 | -15.81 |
| ff -40 C | pre | 2.59 | 20.25 | -17.70 | 2.51 | -2.87 | 1.56 | 9.90 | -21.83 | -15.99 |
| ff -40 C | post C-only | 2.61 | 19.48 | -15.08 | 2.60 | -2.10 | 1.38 | 9.94 | -21.57 | -15.55 |
| ff -40 C | post RC | 2.64 | 19.37 | -15.40 | 2.68 | -2.26 | 1.35 | 9.98 | -21.68 | -15.73 |
| ff +27 C | pre | 2.71 | 19.34 | -17.65 | 3.44 | -4.50 | 1.53 | 10.11 | -22.00 | -16.20 |
| ff +27 C | post C-only | 2.72 | 18.54 | -14.14 | 3.56 | -3.54 | 1.36 | 10.13 | -21.72 | -15.68 |
| ff +27 C | post RC | 2.75 | 18.43 | -14.24 | 3.65 | -3.65 | 1.33 | 10.17 | -21.83 | -15.84 |
| ff +125 C | pre | 2.78 | 17.36 | -12.50 | 4.77 | -2.80 | 1.63 | 10.04 | -22.32 | -15.83 |
| ff +125 C | post C-only | 2.80 | 16.61 | -10.67 | 4.95 | -1.64 | 1.43 | 10.04 | -22.01 | -15.14 |
| ff +125 C | post RC | 2.82 | 16.51 | -10.64 | 5.04 | -1.60 | 1.41 | 10.08 | -22.11 | -15.21 |

Units: mA, dB, dB, dB, dBm, GHz, dB, dB, dBm. The check against spec/lna.yaml: `make check CELL=lna_fb FORM=full`.


## NF sensitivity to gate resistance and input capacitance

On the RC view at SS +125 C (hrhc), the small-signal bench on copies (zaslimlna/sensitivity.py): 5 ohm in series between each gate path's MiM top plate and the rest of its net, 0.1 pF from IN to ground; unchanged, the worst NF over the band is 5.309 dB. Second route: .ac transfers only, the amplifier's output noise held, the signal's transfer lowered and the added resistor's own 4kTR (within a factor 2).

| added | worst NF (dB) | change | per unit | second route | of it, the resistor's own noise |
|---|---|---|---|---|---|
| 5 ohm in GN (MN, at CIN's plate) | 5.451 | +0.142 dB | 0.0283 dB/ohm | 0.0355 dB/ohm | 0.0227 dB/ohm |
| 5 ohm in GP (MP, at CP's plate) | 5.346 | +0.036 dB | 0.0073 dB/ohm | 0.0070 dB/ohm | 0.0038 dB/ohm |
| 0.1 pF IN to ground | 5.370 | +0.061 dB | 0.0611 dB per 0.1 pF | not made (the route is the added resistors') | none (a capacitor adds no noise) |

## Monte Carlo

Fixed-seed Monte Carlo (zaslimlna/mc.py, benches/bench_mc.spice.j2): 30 samples per run in the full form, seeds 20261216 to 20261245 (benches/lna_benches.yaml mc), each `setseed`, `mc_source`, then .op/.ac/.noise; every figure the worst over 0.3-0.9 GHz of its sample, as the small-signal bench folds it. The kit's `_mm` sections draw the mismatch (tt_mm: mismatch only, process typical; ff_mm/ss_mm/tt_mm: process plus mismatch, at the corner-temperature where the committed full form is worst for a row). Each row is held at mean -/+ 3 sigma (sample sigma) on its failing side against the limit in force, as `make check` holds it; a NaN sample or fewer than 30 samples fails. Worst sample = the failing side's extreme.

### pre

tt_mm +27 C: mismatch only, process typical.

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 19.287 | 0.087 | 19.098 | 19.431 | mean - 3 sigma = 19.026 | >= 14 | pass | 19.098 |
| nf_db | dB | 3.470 | 0.032 | 3.417 | 3.540 | mean + 3 sigma = 3.565 | <= 5.5 | pass | 3.540 |
| s11_db | dB | -19.162 | 0.166 | -19.638 | -18.891 | mean + 3 sigma = -18.663 | <= -10 | pass | -18.891 |
| idd_ma | mA | 2.611 | 0.058 | 2.481 | 2.717 | mean + 3 sigma = 2.784 | <= 3 | pass | 2.717 |

ss_mm +125 C: process plus mismatch where nf_db is worst (5.31, margin +3.5%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 18.006 | 0.079 | 17.836 | 18.135 | mean - 3 sigma = 17.770 | >= 14 | pass | 17.836 |
| nf_db | dB | 4.822 | 0.033 | 4.767 | 4.895 | mean + 3 sigma = 4.922 | <= 5.5 | pass | 4.895 |
| s11_db | dB | -15.015 | 0.189 | -15.433 | -14.650 | mean + 3 sigma = -14.448 | <= -10 | pass | -14.650 |
| idd_ma | mA | 2.617 | 0.048 | 2.509 | 2.707 | mean + 3 sigma = 2.761 | <= 3 | pass | 2.707 |

ff_mm +125 C: process plus mismatch where idd_ma is worst (2.82, margin +6.0%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 17.340 | 0.083 | 17.164 | 17.479 | mean - 3 sigma = 17.090 | >= 14 | pass | 17.164 |
| nf_db | dB | 4.782 | 0.035 | 4.724 | 4.859 | mean + 3 sigma = 4.887 | <= 5.5 | pass | 4.859 |
| s11_db | dB | -12.491 | 0.111 | -12.758 | -12.306 | mean + 3 sigma = -12.157 | <= -10 | pass | -12.306 |
| idd_ma | mA | 2.773 | 0.052 | 2.656 | 2.870 | mean + 3 sigma = 2.929 | <= 3 | pass | 2.870 |

### post RC

tt_mm +27 C: mismatch only, process typical.

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 18.078 | 0.065 | 17.977 | 18.229 | mean - 3 sigma = 17.882 | >= 14 | pass | 17.977 |
| nf_db | dB | 3.763 | 0.023 | 3.710 | 3.798 | mean + 3 sigma = 3.832 | <= 5.5 | pass | 3.798 |
| s11_db | dB | -14.204 | 0.103 | -14.389 | -13.915 | mean + 3 sigma = -13.896 | <= -10 | pass | -13.915 |
| idd_ma | mA | 2.638 | 0.043 | 2.560 | 2.741 | mean + 3 sigma = 2.767 | <= 3 | pass | 2.741 |

ss_mm +125 C: process plus mismatch where nf_db is worst (5.31, margin +3.5%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.259 | 0.059 | 16.169 | 16.393 | mean - 3 sigma = 16.082 | >= 14 | pass | 16.169 |
| nf_db | dB | 5.316 | 0.024 | 5.262 | 5.353 | mean + 3 sigma = 5.389 | <= 5.5 | pass | 5.353 |
| s11_db | dB | -11.021 | 0.088 | -11.167 | -10.775 | mean + 3 sigma = -10.757 | <= -10 | pass | -10.775 |
| idd_ma | mA | 2.618 | 0.035 | 2.556 | 2.700 | mean + 3 sigma = 2.724 | <= 3 | pass | 2.700 |

ff_mm +125 C: process plus mismatch where idd_ma is worst (2.82, margin +6.0%).

| figure | unit | mean | sigma | min | max | held | limit | verdict | worst sample |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | dB | 16.485 | 0.062 | 16.396 | 16.634 | mean - 3 sigma = 16.301 | >= 14 | pass | 16.396 |
| nf_db | dB | 5.045 | 0.025 | 4.986 | 5.083 | mean + 3 sigma = 5.121 | <= 5.5 | pass | 5.083 |
| s11_db | dB | -10.618 | 0.080 | -10.754 | -10.391 | mean + 3 sigma = -10.377 | <= -10 | pass | -10.391 |
| idd_ma | mA | 2.809 | 0.039 | 2.740 | 2.901 | mean + 3 sigma = 2.926 | <= 3 | pass | 2.901 |

Gain and NF over the 30 samples of tt_mm_27, pre and post RC overlaid (dashed: mean -/+ 3 sigma, the side held): ![Monte Carlo histogram](mc_hist.svg)

## Skewed sections (informative, gate nothing): sf: fast NMOS, slow PMOS; fs: slow NMOS, fast PMOS

The kit's skewed model sections sf, fs at -40, +27, +125 C, both benches, pre and post RC (extraction style sf with nom, fs with nom); which device each slows is read from the model (spec/lna.yaml skewed_corners, re-measured by tests/test_skew_sections.py). Worst = the failing side of the figure's row, over the sections x temperatures; the binding worst is the table above's, over its corners, pre and post RC. These figures gate nothing: `make check` holds the binding corners only.

| figure | unit | limit | binding worst | skewed worst, pre | skewed worst, post RC |
|---|---|---|---|---|---|
| nf_db | dB | <= 5.5 | 5.31 (ss +125 C post) | 5.03 (fs +125 C) | 5.41 (fs +125 C) |
| s11_db | dB | <= -10 | -10.64 (ff +125 C post) | -10.89 (fs +125 C) | -9.05 (fs +125 C) |
| gain_db | dB | >= 14 | 16.28 (ss +125 C post) | 16.20 (fs +125 C) | 15.12 (fs +125 C) |
| idd_ma | mA | <= 3 | 2.82 (ff +125 C post) | 2.79 (sf +125 C) | 2.83 (sf +125 C) |
| iip3_dbm | dBm | >= -10 | -6.26 (ss -40 C pre) | -8.63 (sf -40 C) | -8.39 (sf -40 C) |
| f3db_hi_ghz | GHz | >= 1.2 | 1.14 (ss +125 C post) | 1.42 (sf +125 C) | 1.23 (sf +125 C) |
| rev_iso_db | dB | none in the specification | -21.41 (ss -40 C post) | -21.74 (sf -40 C) | -21.51 (sf -40 C) |
| psrr_db | dB | none in the specification | 9.09 (ss -40 C pre) | 8.96 (sf -40 C) | 9.07 (sf -40 C) |
| p1db_dbm | dBm | none in the specification | -18.16 (ss -40 C pre) | -19.34 (sf -40 C) | -19.53 (sf -40 C) |
