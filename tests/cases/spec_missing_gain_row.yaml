# spec/lna.yaml with the gain row deleted: the loader must name the file and the missing row
conditions: {source_ohm: 50, supply_v: 1.2, load_f: 2.0e-13, band_hz: [3.0e+8, 9.0e+8],
             corners: [tt], temps_c: [27], nf_reference_k: 290,
             rc_corners: {tt: nom},
             forms: {short: {smallsig: all, two_tone: all}, full: {smallsig: all, two_tone: all}}}
rows:
  - {id: nf_db, bench: smallsig, name: NF, unit: dB, dir: max, worst: max, limit: 5.5, stretch: false}
  - {id: s11_db, bench: smallsig, name: S11, unit: dB, dir: max, worst: max, limit: -10, stretch: false}
  - {id: idd_ma, bench: smallsig, name: current, unit: mA, dir: max, limit: 3, stretch: false}
  - {id: iip3_dbm, bench: two_tone, name: IIP3, unit: dBm, dir: min, limit: -10, stretch: false}
  - {id: area_mm2, bench: layout, name: area, unit: mm2, dir: max, limit: 0.02, stretch: false}
  - {id: f3db_hi_ghz, bench: smallsig, name: edge, unit: GHz, dir: min, limit: 1.2, stretch: true}
  - {id: rev_iso_db, bench: smallsig, name: iso, unit: dB, dir: max, limit: null, stretch: true}
  - {id: psrr_db, bench: smallsig, name: psrr, unit: dB, dir: min, limit: null, stretch: true}
  - {id: p1db_dbm, bench: two_tone, name: p1db, unit: dBm, dir: min, limit: null, stretch: true}
