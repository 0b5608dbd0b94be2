# The specification's table as data (the specification, its table at 50 ohm source), one row each.
# `limit` is the specification's figure: it is the limit, and it never changes (the loader refuses
# any other limit field, and spec/lna.limits.frozen holds every limit to its frozen value).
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
  # The skewed sections (below) with nominal wiring: their skew is one of the devices against
  # the other, a front-end effect with no wiring counterpart to stack it with, and the kit's own
  # sf and fs sections load nominal resistor and capacitor models (parameters_res_nom,
  # parameters_cap_nom in sky130.lib.spice), so nominal RC keeps the skew the only change from tt.
  rc_corners: {tt: nom, ss: hrhc, ff: lrlc, sf: nom, fs: nom}
  # Skewed model sections: informative, they gate nothing (the check holds `corners` only). An
  # inverter-based stage shares one current between its NMOS and PMOS, so a section that speeds
  # one and slows the other moves its output bias and its gm split; the full form runs them at
  # every temperature of temps_c (forms.<form>.skewed), the report shows them in a table of their
  # own. `slow` is the device the section slows (the other it speeds up), read from the model,
  # not from the section's comment: sky130.lib.spice calls sf "Slow N/Fast P" and fs "Fast N/Slow
  # P", but continuous/parameters_fet_sf.spice shifts nfet_01v8_lvt by vth0 -0.027 V, u0 +5 %
  # (fast) and pfet_01v8_lvt by vth0 -0.149 V (|Vth| up, the pfet's vth0 is negative), u0 -10 %
  # (slow); parameters_fet_fs.spice the reverse (nfet +0.027 V, -5 %; pfet +0.155 V, +10 %).
  # So in this kit sf = fast NMOS / slow PMOS and fs = slow NMOS / fast PMOS. Measured drain
  # current, W = 10 L = 0.35 um, |Vgs| 0.7 V, |Vds| 0.6 V, 27 C (tests/cases/skew_sections.spice.j2):
  #   nfet_01v8_lvt  tt 130.9 uA, sf 186.5 uA (fast), fs  85.2 uA (slow)
  #   pfet_01v8_lvt  tt 110.0 uA, sf  48.1 uA (slow), fs 185.1 uA (fast)
  # tests/test_skew_sections.py re-measures it against `slow` below at every test run.
  skewed_corners:
    sf: {slow: pfet}
    fs: {slow: nfet}
  # Which (model section, temperature) pairs each form runs, per bench; `all` = every corner
  # x every temperature. CI runs `short`: every pair for the small-signal rows (.op/.ac/.noise),
  # and for the slow two-tone/P1dB bench typical plus the pairs where the last committed full
  # form (reports/lna_fb/signoff.md) is worst (a test holds this: tests/test_corner_coverage.py).
  # devices: the single-device benches (make gamma, make devices): the channel-noise fit and the
  # gm/Id tables at every pair in full (they are committed), typical only in CI (a test holds
  # the committed typical ones to a fresh run).
  # skewed: `all` runs both LNA benches (pre and post RC) at each skewed section x every
  # temperature, `none` runs no skewed section; CI's short form runs none (they gate nothing).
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

# The first milestone (reports/milestone1.md, zaslimlna/milestone.py): every binding row
# confirmed, from the hand analysis of the noise library and the rivals' sizing (steps 1 and 2)
# and their pre-layout simulations over the 9 corner-temperatures, with its reason. A limit never
# changes: the specification's figure is the limit. The limits are frozen in
# spec/lna.limits.frozen (zaslimlna/freeze.py), which spec.load() holds this file to. A rival
# missing a row is a finding of the comparison.
milestone:
  number: 1
  decisions:
    nf_db:
      decision: confirmed
      reason: >-
        Hand analysis says 5.5 dB is reachable inside 3 mA and 1.2 V: the best rival's
        low-frequency bound with the fitted gamma is 4.72 dB at its worst corner-temperature
        (lna_fb, SS 125 C; 3.41 dB at TT 27 C), 0.78 dB below the limit, with the circuit's own
        noise 1.37 times hotter at 125 C (the standard NF keeps the source at 290 K) already in it.
        The other topologies' bounds lie above the limit (lna_cs 7.45 dB: the shunt resistor alone
        costs 3 dB; lna_cg 6.51 dB: 1 + gamma_gm T/T0 with gm pinned near 1/Rs by the match):
        findings of the comparison, no reason to revise. The best rival's pre-layout 5.60 dB at
        SS 125 C misses by 0.1 dB (6.45 dB after extraction): a design gap, left open on the
        delivered LNA's list.
    s11_db:
      decision: confirmed
      reason: >-
        Every rival's hand model puts its match inside -10 dB and every rival meets it pre layout
        at all 9 corner-temperatures (worst -10.78 dB lna_fb FF -40 C, -11.48 lna_cs, -11.10
        lna_cg): a resistive 50 ohm match holds over 0.3-0.9 GHz while the input capacitance stays
        under about 2.4 pF.
    gain_db:
      decision: confirmed
      reason: >-
        Reachable in the hand analysis and in simulation (worst lna_fb 16.68 dB, lna_cs 15.02 dB at SS 125 C);
        lna_cg's 12.57 dB at SS 125 C is its headroom-limited finding (gain = (1 + eta) (gm/Id)
        V_RL with the gate at 1.2 V), not a reason to revise.
    idd_ma:
      decision: confirmed
      reason: >-
        The 3 mA is the budget every rival is sized to; each hand current model's claimed range
        and every simulated corner-temperature sit inside it (worst 2.93 mA, lna_fb FF 125 C).
    iip3_dbm:
      decision: confirmed
      reason: >-
        All three rivals clear it at every corner-temperature pre layout (worst -8.63 dBm, lna_cg
        FF 125 C; lna_fb -4.49, lna_cs -5.92 dBm).
    area_mm2:
      decision: confirmed
      reason: >-
        lna_fb as laid out when this was decided (commit c0c79c1; `make layout CELL=lna_fb`,
        build/lna_fb/layout.json) measured 0.01784 mm2 with its guard ring and bypass, inside the
        limit; the other rivals' MiM plates (lna_cs 18.0 pF in 0.0089 mm2, lna_cg 29.1 pF in
        0.0145 mm2, against that layout's 33.7 pF in 0.0168 mm2) leave their layouts room to meet it.
