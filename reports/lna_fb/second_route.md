# Second routes: lna_fb, tt 27 C (full form)

Each reported figure by a second, independent method (`python -m zaslimlna.second_route`); tolerances in benches/second_route.yaml. Band figures agree at every band point as well as at their worst.

| view | figure | first route | second route | first | second | delta | band max \|delta\| | tolerance | agree |
|---|---|---|---|---|---|---|---|---|---|
| pre | s11_db | Zin from .ac via scikit-rf | .sp analysis S_1_1 | -11.998 | -11.998 | +0.0000 | 0.0000 | 0.3 dB | yes |
| pre | gain_db | .ac \|V(OUT)/V(IN)\| | .tran, a tone on each band point, coherent DFT | 17.874 | 17.882 | +0.0085 | 0.0176 | 0.3 dB | yes |
| pre | nf_db | .noise, Rs share at 290 K | noiseless Rs + 4kT0Rs\|H\|^2 from .ac | 4.124 | 4.124 | -0.0000 | 0.0000 | 0.3 dB | yes |
| pre | iip3_dbm | two-tone at -30 dBm | two-tone at -45 and -35 dBm | -3.185 | -2.870 | +0.3147 | - | 0.5 dB | yes |
| pre | idd_ma | .op | mean of the .tran record | 2.373 | 2.373 | +0.0000 | - | 2% | yes |
| post | s11_db | Zin from .ac via scikit-rf | .sp analysis S_1_1 | -13.789 | -13.789 | +0.0000 | 0.0000 | 0.3 dB | yes |
| post | gain_db | .ac \|V(OUT)/V(IN)\| | .tran, a tone on each band point, coherent DFT | 16.338 | 16.342 | +0.0042 | 0.0107 | 0.3 dB | yes |
| post | nf_db | .noise, Rs share at 290 K | noiseless Rs + 4kT0Rs\|H\|^2 from .ac | 4.692 | 4.692 | -0.0000 | 0.0000 | 0.3 dB | yes |
| post | iip3_dbm | two-tone at -30 dBm | two-tone at -45 and -35 dBm | -2.991 | -2.665 | +0.3261 | - | 0.5 dB | yes |
| post | idd_ma | .op | mean of the .tran record | 2.323 | 2.323 | +0.0000 | - | 2% | yes |
| layout | area_mm2 | gdstk bbox (layout.json) | KLayout bbox of the GDS | 0.01784 | 0.01784 | +0.00e+00 | - | 2% | yes |

- pre: IIP3 extrapolated from -45 and -35 dBm: -2.87 and -2.95 dBm; IM3 slope 3.014 dB/dB, fundamental slope 0.9986 dB/dB (compression not started)
- post: IIP3 extrapolated from -45 and -35 dBm: -2.66 and -2.81 dBm; IM3 slope 3.028 dB/dB, fundamental slope 0.9990 dB/dB (compression not started)
