# NF carrying a `revised` field: a limit never changes, so the loader must refuse it naming
# the file and the row, whatever the value
conditions: {source_ohm: 50, supply_v: 1.2, load_f: 2.0e-13, band_hz: [3.0e+8, 9.0e+8],
             corners: [tt], temps_c: [27], nf_reference_k: 290,
             rc_corners: {tt: nom},
             forms: {short: {smallsig: all, two_tone: all}, full: {smallsig: all, two_tone: all}}}
rows:
  - {id: nf_db, bench: smallsig, name: NF, unit: dB, dir: max, worst: max, limit: 5.5, stretch: false,
     revised: {value: 5.6, reason: "a tenth of a dB"}}
