# spec/lna.yaml with the gain row deleted: the loader must name the file and the missing row
conditions: {source_ohm: 50, supply_v: 1.2, load_f: 2.0e-13, band_hz: [3.0e+8, 9.0e+8],
             corners: [tt], temps_c: [27], short_form: [[tt, 27]]}
rows:
  - {id: nf_db, name: NF, unit: dB, dir: max, limit: 5.5, stretch: false}
  - {id: s11_db, name: S11, unit: dB, dir: max, limit: -10, stretch: false}
  - {id: idd_ma, name: current, unit: mA, dir: max, limit: 3, stretch: false}
  - {id: iip3_dbm, name: IIP3, unit: dBm, dir: min, limit: -10, stretch: false}
  - {id: area_mm2, name: area, unit: mm2, dir: max, limit: 0.02, stretch: false}
  - {id: f3db_hi_ghz, name: edge, unit: GHz, dir: min, limit: 1.2, stretch: true}
  - {id: rev_iso_db, name: iso, unit: dB, dir: max, limit: null, stretch: true}
  - {id: psrr_db, name: psrr, unit: dB, dir: min, limit: null, stretch: true}
  - {id: p1db_dbm, name: p1db, unit: dBm, dir: min, limit: null, stretch: true}
