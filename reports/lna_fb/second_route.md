# Second routes: lna_fb, tt 27 C (full form)

Each reported figure by a second, independent method (`make second_route CELL=lna_fb FORM=full`, `python -m zaslimlna.second_route`) at commit 710583a4b1b0; tolerances in benches/second_route.yaml. Band figures agree at every band point as well as at their worst.

| view | figure | first route | second route | first | second | delta | band max \|delta\| | tolerance | agree |
|---|---|---|---|---|---|---|---|---|---|
| pre | s11_db | Zin from .ac via scikit-rf | .sp analysis S_1_1 | -19.178 | -19.178 | -0.0000 | 0.0000 | 0.3 dB | yes |
| pre | gain_db | .ac \|V(OUT)/V(IN)\| | .tran, a tone on each band point, coherent DFT | 19.305 | 19.284 | -0.0204 | 0.0397 | 0.3 dB | yes |
| pre | nf_db | .noise, Rs share at 290 K | noiseless Rs + 4kT0Rs\|H\|^2 from .ac | 3.464 | 3.464 | -0.0000 | 0.0000 | 0.3 dB | yes |
| pre | iip3_dbm | two-tone at -30 dBm | two-tone at -45 and -35 dBm | -3.556 | -2.779 | +0.7764 | none (a single figure, not a band) | 1 dB | yes |
| pre | idd_ma | .op | mean of the .tran record | 2.621 | 2.623 | +0.0016 | none (a single figure, not a band) | 2% | yes |
| post | s11_db | Zin from .ac via scikit-rf | .sp analysis S_1_1 | -14.219 | -14.219 | +0.0000 | 0.0000 | 0.3 dB | yes |
| post | gain_db | .ac \|V(OUT)/V(IN)\| | .tran, a tone on each band point, coherent DFT | 18.100 | 18.085 | -0.0157 | 0.0326 | 0.3 dB | yes |
| post | nf_db | .noise, Rs share at 290 K | noiseless Rs + 4kT0Rs\|H\|^2 from .ac | 3.756 | 3.756 | -0.0000 | 0.0000 | 0.3 dB | yes |
| post | iip3_dbm | two-tone at -30 dBm | two-tone at -45 and -35 dBm | -2.603 | -1.735 | +0.8686 | none (a single figure, not a band) | 1 dB | yes |
| post | idd_ma | .op | mean of the .tran record | 2.649 | 2.651 | +0.0016 | none (a single figure, not a band) | 2% | yes |
| layout | area_mm2 | gdstk bbox (layout.json) | KLayout bbox of the GDS | 0.01887 | 0.01887 | +0.00e+00 | none (a single figure, not a band) | 2% | yes |

- pre: IIP3 extrapolated from -45 and -35 dBm: -2.78 and -3.17 dBm; IM3 slope 3.078 dB/dB, fundamental slope 0.9986 dB/dB (compression not started)
- post: IIP3 extrapolated from -45 and -35 dBm: -1.73 and -2.29 dBm; IM3 slope 3.109 dB/dB, fundamental slope 0.9989 dB/dB (compression not started)
