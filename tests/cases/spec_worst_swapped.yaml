# spec/lna.yaml with ONE edit: the gain row's `worst` swapped from min to max (the band would be
# folded to its best point). The loader must refuse it (tests/test_band_worst.py).
conditions:
  source_ohm: 50
  supply_v: 1.2
  load_f: 200.0e-15
  band_hz: [0.3e9, 0.9e9]
  corners: [tt, ss, ff]
  temps_c: [-40, 27, 125]
  nf_reference_k: 290          # standard NF: the source's noise at 290 K, whatever the sim temperature
  rc_corners: {tt: nom, ss: hrhc, ff: lrlc, sf: nom, fs: nom}
  skewed_corners:
    sf: {slow: pfet}
    fs: {slow: nfet}
  forms:
    full:
      smallsig: all
      two_tone: all
      devices: all
      skewed: all
    short:
      smallsig: all
      two_tone: [[tt, 27], [ff, 125], [ss, -40]]
      devices: [[tt, 27]]
      skewed: none


rows:
  - id: nf_db
    bench: smallsig
    name: Noise figure, worst over band
    unit: dB
    dir: max
    limit: 5.5
    worst: max
    stretch: false
  - id: s11_db
    bench: smallsig
    name: Input match S11, worst over band
    unit: dB
    dir: max
    limit: -10
    worst: max
    stretch: false
  - id: gain_db
    bench: smallsig
    name: Voltage gain |V(OUT)/V(IN)|, worst over band
    unit: dB
    dir: min
    limit: 14
    worst: max
    stretch: false
  - id: idd_ma
    bench: smallsig
    name: Supply current
    unit: mA
    dir: max
    limit: 3
    stretch: false
  - id: iip3_dbm
    bench: two_tone
    name: IIP3, two tones near 900 MHz (coherent FFT of a .tran)
    unit: dBm
    dir: min
    limit: -10
    stretch: false
  - id: area_mm2
    name: Cell area, guard ring and bypass capacitors included
    unit: mm2
    dir: max
    limit: 0.02
    bench: layout              # a layout figure, one value
    stretch: false
  - id: f3db_hi_ghz
    bench: smallsig
    name: Upper -3 dB edge
    unit: GHz
    dir: min
    limit: 1.2
    stretch: true
  - id: rev_iso_db
    bench: smallsig
    name: Reverse isolation |V(IN)/V(OUT)|, output driven, 0.9 GHz
    unit: dB
    dir: max
    limit: null                # the specification names the row without a figure
    stretch: true
  - id: psrr_db
    bench: smallsig
    name: PSRR at 10 MHz, 20log(A_signal/A_supply)
    unit: dB
    dir: min
    limit: null
    stretch: true
  - id: p1db_dbm
    bench: two_tone
    name: Input P1dB
    unit: dBm
    dir: min
    limit: null
    stretch: true
