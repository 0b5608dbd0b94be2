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

## Pre- and post-layout figures

Post = the benches re-run on Magic's C-extracted netlist. Worst over 0.3-0.9 GHz.

| corner | view | idd_ma | gain_db | s11_db | nf_db | iip3_dbm | f3db_hi_ghz | psrr_db | rev_iso_db | p1db_dbm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | pre | 0.58 | 14.83 | -8.81 | 4.89 | -1.81 | 1.39 | 2.23 | -22.77 | -13.50 |
| tt -40 C | post | 0.58 | 13.31 | -6.91 | 4.94 | -0.83 | 1.13 | 2.45 | -22.75 | -13.08 |
| tt +27 C | pre | 1.27 | 17.29 | -12.15 | 4.82 | -4.82 | 1.56 | 2.84 | -23.03 | -16.09 |
| tt +27 C | post | 1.27 | 16.03 | -9.68 | 4.88 | -3.93 | 1.22 | 3.05 | -23.02 | -15.79 |
| tt +125 C | pre | 2.31 | 17.24 | -11.30 | 5.37 | -9.02 | 1.85 | 2.94 | -23.40 | -18.11 |
| tt +125 C | post | 2.31 | 16.28 | -9.82 | 5.44 | -8.25 | 1.39 | 3.14 | -23.40 | -17.81 |
| ss -40 C | pre | 0.20 | 7.24 | -3.90 | 8.25 | -5.79 | 1.27 | 0.71 | -22.64 | -5.90 |
| ss -40 C | post | 0.19 | 5.04 | -2.98 | 8.44 | -7.08 | 1.06 | 0.85 | -22.61 | -4.29 |
| ss +27 C | pre | 0.65 | 14.22 | -7.93 | 6.21 | -1.65 | 1.36 | 2.24 | -22.89 | -13.58 |
| ss +27 C | post | 0.64 | 12.44 | -6.03 | 6.33 | -0.52 | 1.10 | 2.43 | -22.87 | -13.02 |
| ss +125 C | pre | 1.53 | 16.63 | -10.51 | 6.13 | -6.86 | 1.54 | 2.76 | -23.30 | -16.86 |
| ss +125 C | post | 1.51 | 15.24 | -8.29 | 6.23 | -5.63 | 1.20 | 2.95 | -23.30 | -16.52 |
| ff -40 C | pre | 1.28 | 18.35 | -12.96 | 3.54 | -4.57 | 1.66 | 3.03 | -22.93 | -16.08 |
| ff -40 C | post | 1.31 | 17.34 | -12.14 | 3.56 | -3.99 | 1.29 | 3.25 | -22.93 | -15.91 |
| ff +27 C | pre | 2.13 | 18.54 | -12.26 | 4.01 | -7.76 | 1.87 | 3.16 | -23.15 | -17.47 |
| ff +27 C | post | 2.16 | 17.67 | -12.50 | 4.05 | -7.09 | 1.42 | 3.37 | -23.16 | -17.24 |
| ff +125 C | pre | 3.22 | 16.73 | -10.06 | 4.86 | -9.44 | 2.36 | 2.91 | -23.48 | -18.08 |
| ff +125 C | post | 3.25 | 16.11 | -9.53 | 4.92 | -8.94 | 1.73 | 3.11 | -23.48 | -17.85 |

Units: mA, dB, dB, dB, dBm, GHz, dB, dB, dBm. The check against spec/lna.yaml: `make check CELL=lna_fb FORM=full`.
