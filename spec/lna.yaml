# The brief's specification table as data (../shared/brief.md), one row each.
# `limit` is the brief's figure and never changes. A revision, when one comes (once, at the first
# milestone, from hand analysis, by a factor of 2 at most = 6 dB), is a second field:
#   revised: {value: X, reason: "..."}   and the check prints both.
# dir: min = figure must be >= limit, max = figure must be <= limit.
# worst: how the band is folded to one figure per corner (min or max over 0.3-0.9 GHz).
# bench: what measures the row (smallsig, two_tone: per corner-temperature; layout: one value).
conditions:
  source_ohm: 50
  supply_v: 1.2
  load_f: 200.0e-15
  band_hz: [0.3e9, 0.9e9]
  corners: [tt, ss, ff]
  temps_c: [-40, 27, 125]
  nf_reference_k: 290          # standard NF: the source's noise at 290 K, whatever the sim temperature
  # Post-layout: the Magic extraction style (RC corner) each model section is simulated with.
  # Paired as a designer stacks the extremes: slow devices with high-R high-C wiring (the
  # pessimistic bound on gain, NF, S11 and bandwidth: more source degeneration, more loading),
  # fast devices with low-R low-C wiring (the bound on current, IIP3 headroom and peaking: the
  # least degeneration and loading), typical with nominal. nom = Magic's ngspice(), the others
  # ngspice(hrhc) and ngspice(lrlc) of the kit's sky130A.tech.
  rc_corners: {tt: nom, ss: hrhc, ff: lrlc}
  # Which (model section, temperature) pairs each form runs, per bench; `all` = every corner
  # x every temperature. CI runs `short`: every pair for the small-signal rows (.op/.ac/.noise),
  # and for the slow two-tone/P1dB bench typical plus the pairs where the last committed full
  # form (reports/lna_fb/signoff.md) is worst (a test holds this: tests/test_corner_coverage.py).
  # devices: the single-device benches (make gamma, make devices): the channel-noise fit and the
  # gm/Id tables at every pair in full (they are committed), typical only in CI (a test holds
  # the committed typical ones to a fresh run).
  forms:
    full:
      smallsig: all
      two_tone: all
      devices: all
    short:
      smallsig: all
      two_tone: [[tt, 27], [ff, 125], [ss, -40]]
      devices: [[tt, 27]]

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
    worst: min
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
    limit: null                # the brief names the row without a figure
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
