# NF relaxed by 7 dB: more than the brief's factor of 2 (6 dB); the loader must refuse it
conditions: {source_ohm: 50, supply_v: 1.2, load_f: 2.0e-13, band_hz: [3.0e+8, 9.0e+8],
             corners: [tt], temps_c: [27], nf_reference_k: 290,
             rc_corners: {tt: nom},
             forms: {short: {smallsig: all, two_tone: all}, full: {smallsig: all, two_tone: all}}}
rows:
  - {id: nf_db, bench: smallsig, name: NF, unit: dB, dir: max, worst: max, limit: 5.5, stretch: false,
     revised: {value: 12.5, reason: "too much"}}
