# Second routes: lna_fb, tt 27 C (full form)

Each reported figure by a second, independent method (`python -m zaslimlna.second_route`); tolerances in benches/second_route.yaml. Band figures agree at every band point as well as at their worst.

| view | figure | first route | second route | first | second | delta | band max \|delta\| | tolerance | agree |
|---|---|---|---|---|---|---|---|---|---|
| pre | s11_db | Zin from .ac via scikit-rf | .sp analysis S_1_1 | -11.991 | -11.991 | +0.0000 | 0.0000 | 0.3 dB | yes |
| pre | gain_db | .ac \|V(OUT)/V(IN)\| | .tran, a tone on each band point, coherent DFT | 17.881 | 17.889 | +0.0085 | 0.0176 | 0.3 dB | yes |
| pre | nf_db | .noise, Rs share at 290 K | noiseless Rs + 4kT0Rs\|H\|^2 from .ac | 4.121 | 4.121 | -0.0000 | 0.0000 | 0.3 dB | yes |
| pre | iip3_dbm | two-tone at -30 dBm | two-tone at -45 and -35 dBm | -3.144 | -2.752 | +0.3916 | - | 0.5 dB | yes |
| pre | idd_ma | .op | mean of the .tran record | 2.373 | 2.373 | +0.0000 | - | 2% | yes |
| post | s11_db | Zin from .ac via scikit-rf | .sp analysis S_1_1 | -13.438 | -13.438 | -0.0000 | 0.0000 | 0.3 dB | yes |
| post | gain_db | .ac \|V(OUT)/V(IN)\| | .tran, a tone on each band point, coherent DFT | 16.328 | 16.333 | +0.0049 | 0.0109 | 0.3 dB | yes |
| post | nf_db | .noise, Rs share at 290 K | noiseless Rs + 4kT0Rs\|H\|^2 from .ac | 4.703 | 4.703 | -0.0000 | 0.0000 | 0.3 dB | yes |
| post | iip3_dbm | two-tone at -30 dBm | two-tone at -45 and -35 dBm | -2.796 | -2.386 | +0.4101 | - | 0.5 dB | yes |
| post | idd_ma | .op | mean of the .tran record | 2.323 | 2.323 | +0.0000 | - | 2% | yes |
| layout | area_mm2 | gdstk bbox (layout.json) | KLayout bbox of the GDS | 0.01790 | 0.01790 | +0.00e+00 | - | 2% | yes |

- pre: IIP3 extrapolated from -45 and -35 dBm: -2.75 and -2.92 dBm; IM3 slope 3.033 dB/dB, fundamental slope 0.9985 dB/dB (compression not started)
- post: IIP3 extrapolated from -45 and -35 dBm: -2.39 and -2.63 dBm; IM3 slope 3.046 dB/dB, fundamental slope 0.9986 dB/dB (compression not started)
