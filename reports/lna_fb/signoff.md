# lna_fb: sign-off report (full form)

Made by `make signoff CELL=lna_fb FORM=full`; figures from the JSON files in build/lna_fb/.

## Layout

- Bounding box 141.76 x 100.28 um = 14216 um2 = 0.01422 mm2 (guard ring and bypass capacitor included)
- Magic DRC, full deck: 0 errors
- KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors
- Guard ring closed around the input device: yes
- LVS (netgen, extracted vs schematic): pass: circuits match uniquely, no property errors, pins matched; property errors: none; pins: matched

Extracted devices (fingers extract as nf=1 devices; netgen merges them):

| device | extracted | schematic |
|---|---|---|
| sky130_fd_pr__cap_mim_m3_1 | 2 | 2 |
| sky130_fd_pr__nfet_01v8_lvt | 32 | 1 |
| sky130_fd_pr__pfet_01v8_lvt | 64 | 1 |
| sky130_fd_pr__res_high_po_1p41 | 1 | 1 |

## Extraction: RC view

Post-layout = Magic's RC extraction (extresist, substrate left out) with Magic's own capacitances put back (rc_restore.py) and quick internal nodes eliminated, exact at DC (rc_reduce.py). Each model section is simulated with the extraction style spec/lna.yaml pairs with it: tt with nom, ss with hrhc, ff with lrlc.

| style | nodes (Magic -> view) | resistors | capacitors | RC view devices = C-only view's |
|---|---|---|---|---|
| hrhc | 8594 -> 444 | 13243 -> 3419 | 2862 -> 421 | yes |
| lrlc | 8594 -> 441 | 13243 -> 3385 | 2771 -> 443 | yes |
| nom | 8594 -> 442 | 13243 -> 3386 | 2858 -> 433 | yes |

Supply paths of the input devices (sources shorted, to the pin): the DC resistance read from the RC netlist against squares x sheet resistance counted on the layout (squares.py, the tech file's values; gate: within 30%).

| style | path | RC netlist (ohm) | squares (ohm) | difference |
|---|---|---|---|---|
| hrhc | nfet_01v8_lvt sources -> VSS | 26.65 | 26.27 | +1.5% |
| hrhc | pfet_01v8_lvt sources -> VDD | 13.13 | 13.08 | +0.4% |
| lrlc | nfet_01v8_lvt sources -> VSS | 17.24 | 16.74 | +3.0% |
| lrlc | pfet_01v8_lvt sources -> VDD | 5.37 | 5.40 | -0.7% |
| nom | nfet_01v8_lvt sources -> VSS | 21.24 | 20.89 | +1.7% |
| nom | pfet_01v8_lvt sources -> VDD | 7.84 | 7.84 | +0.1% |

Capacitance per net (nom, fF): the C-only extraction, Magic's RC netlist as written (coupling moved to ground and partly counted twice, see docs/tool-notes.md), and the RC view (gate: within 10% of C-only).

| net | C-only | Magic RC as written | RC view | RC view vs C-only |
|---|---|---|---|---|
| G | 923.4 | 1820.5 | 923.7 | +0.0% |
| IN | 1000.2 | 1845.3 | 1000.2 | +0.0% |
| OUT | 97.7 | 171.0 | 98.6 | +0.9% |
| VDD | 275.5 | 360.1 | 275.5 | -0.0% |
| VSS | 397.9 | 2298.0 | 399.2 | +0.3% |

## Pre- and post-layout figures

Worst over 0.3-0.9 GHz. post C-only = the benches on Magic's C-only netlist (diagnostic); post RC = on the RC view above (the view the check holds). A `-` is a figure the form does not run there (spec/lna.yaml forms).

| corner | view | idd_ma | gain_db | s11_db | nf_db | iip3_dbm | f3db_hi_ghz | psrr_db | rev_iso_db | p1db_dbm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | pre | 0.58 | 14.83 | -8.81 | 4.89 | -1.81 | 1.39 | 2.23 | -22.77 | -13.50 |
| tt -40 C | post C-only | 0.58 | 13.31 | -6.91 | 4.94 | -0.83 | 1.13 | 2.45 | -22.75 | -13.08 |
| tt -40 C | post RC | 0.51 | 10.76 | -4.95 | 6.08 | 1.14 | 1.10 | 1.55 | -23.09 | -11.38 |
| tt +27 C | pre | 1.27 | 17.29 | -12.15 | 4.82 | -4.82 | 1.56 | 2.84 | -23.03 | -16.09 |
| tt +27 C | post C-only | 1.27 | 16.03 | -9.68 | 4.88 | -3.93 | 1.22 | 3.05 | -23.02 | -15.79 |
| tt +27 C | post RC | 1.06 | 12.92 | -6.27 | 6.19 | -1.67 | 1.16 | 1.83 | -23.33 | -13.95 |
| tt +125 C | pre | 2.31 | 17.24 | -11.30 | 5.37 | -9.02 | 1.85 | 2.94 | -23.40 | -18.11 |
| tt +125 C | post C-only | 2.31 | 16.28 | -9.82 | 5.44 | -8.25 | 1.39 | 3.14 | -23.40 | -17.81 |
| tt +125 C | post RC | 1.86 | 13.12 | -6.50 | 6.92 | -6.73 | 1.27 | 1.81 | -23.65 | -16.53 |
| ss -40 C | pre | 0.20 | 7.24 | -3.90 | 8.25 | -5.79 | 1.27 | 0.71 | -22.64 | -5.90 |
| ss -40 C | post C-only | 0.19 | 4.66 | -2.91 | 8.45 | -7.17 | 1.04 | 1.11 | -22.55 | -4.00 |
| ss -40 C | post RC | 0.18 | 2.83 | -2.40 | 9.66 | -4.96 | 1.03 | 0.73 | -23.18 | -2.93 |
| ss +27 C | pre | 0.65 | 14.22 | -7.93 | 6.21 | -1.65 | 1.36 | 2.24 | -22.89 | -13.58 |
| ss +27 C | post C-only | 0.64 | 12.08 | -5.86 | 6.36 | -0.24 | 1.07 | 2.68 | -22.81 | -12.83 |
| ss +27 C | post RC | 0.54 | 8.90 | -3.93 | 7.92 | 2.29 | 1.06 | 1.83 | -23.39 | -10.63 |
| ss +125 C | pre | 1.53 | 16.63 | -10.51 | 6.13 | -6.86 | 1.54 | 2.76 | -23.30 | -16.86 |
| ss +125 C | post C-only | 1.51 | 14.93 | -8.06 | 6.25 | -5.26 | 1.16 | 3.19 | -23.24 | -16.39 |
| ss +125 C | post RC | 1.20 | 11.09 | -4.90 | 8.07 | -2.63 | 1.11 | 2.05 | -23.74 | -14.24 |
| ff -40 C | pre | 1.28 | 18.35 | -12.96 | 3.54 | -4.57 | 1.66 | 3.03 | -22.93 | -16.08 |
| ff -40 C | post C-only | 1.31 | 17.46 | -12.31 | 3.55 | -4.10 | 1.31 | 3.19 | -22.94 | -15.96 |
| ff -40 C | post RC | 1.10 | 14.67 | -8.07 | 4.56 | -2.07 | 1.24 | 1.89 | -23.14 | -14.46 |
| ff +27 C | pre | 2.13 | 18.54 | -12.26 | 4.01 | -7.76 | 1.87 | 3.16 | -23.15 | -17.47 |
| ff +27 C | post C-only | 2.16 | 17.77 | -12.69 | 4.04 | -7.20 | 1.44 | 3.31 | -23.17 | -17.29 |
| ff +27 C | post RC | 1.78 | 14.94 | -8.40 | 5.17 | -5.77 | 1.32 | 1.91 | -23.34 | -16.30 |
| ff +125 C | pre | 3.22 | 16.73 | -10.06 | 4.86 | -9.44 | 2.36 | 2.91 | -23.48 | -18.08 |
| ff +125 C | post C-only | 3.25 | 16.17 | -9.65 | 4.90 | -9.02 | 1.77 | 3.04 | -23.49 | -17.89 |
| ff +125 C | post RC | 2.64 | 13.49 | -7.15 | 6.17 | -7.95 | 1.57 | 1.65 | -23.62 | -16.76 |

Units: mA, dB, dB, dB, dBm, GHz, dB, dB, dBm. The check against spec/lna.yaml: `make check CELL=lna_fb FORM=full`.
