# First milestone: the specification table confirmed, then frozen

Made by `make milestone` (`python -m zaslimlna.milestone reports/milestone1.md`) at commit ae527e753eea from spec/lna.yaml (the decisions), the rivals' sizing records (`make sizing CELL=<cell>`: hand analysis, the low-frequency NF bound of RF Integrated Circuits: Notes, Unit 3, section 2.2, with the fitted gamma) and their pre-layout benches in the full form (9 corner-temperatures of the small-signal bench: TT/SS/FF x -40/27/125 C). A limit never changes: the specification's figure is the limit, each row confirmed with its reason; a rival missing a row is a finding of the comparison. The limits are frozen: spec/lna.limits.frozen, which spec/lna.yaml is held to at every load.

Rivals: `lna_cs` (common source behind a 50 ohm shunt termination); `lna_fb` (inverter with resistive shunt feedback); `lna_cg` (common gate, 1/gm = 50 ohm); delivered: `lna_fb`.

## Per row: limit, hand analysis, pre-layout simulation (worst over the corner-temperatures, where), decision

| row | limit | lna_cs hand | lna_cs pre, worst | lna_fb hand | lna_fb pre, worst | lna_cg hand | lna_cg pre, worst | decision |
|---|---|---|---|---|---|---|---|---|
| nf_db | <= 5.5 | LF bound >= 7.45 dB (ss +125C) | 8.168 dB at ss +125C (MISS) | LF bound >= 4.06 dB (ss +125C) | 4.815 dB at ss +125C (pass) | LF bound >= 6.51 dB (ss +125C) | 7.011 dB at ss +125C (MISS) | confirmed |
| s11_db | <= -10 | -11.52 dB | -11.481 dB at ff +125C (pass) | -17.23 dB | -12.500 dB at ff +125C (pass) | -11.07 dB | -11.104 dB at ff +125C (pass) | confirmed |
| gain_db | >= 14 | 15.54 dB | 15.015 dB at ss +125C (pass) | 21.63 dB | 17.356 dB at ff +125C (pass) | 13.46 dB | 12.572 dB at ss +125C (MISS) | confirmed |
| idd_ma | <= 3 | 1.68-3.11 mA | 2.916 mA at ff +125C (pass) | 2.33-2.86 mA | 2.782 mA at ff +125C (pass) | 1.06-1.43 mA | 1.300 mA at ff +125C (pass) | confirmed |
| iip3_dbm | >= -10 | none (the hand models are small-signal) | -5.896 dBm at ff +125C (pass) | none (the hand models are small-signal) | -6.257 dBm at ss -40C (pass) | none (the hand models are small-signal) | -8.629 dBm at ff +125C (pass) | confirmed |
| area_mm2 | <= 0.02 | none (the hand models draw no layout) | not laid out | none (the hand models draw no layout) | 0.01887 mm2, laid out (pass) | none (the hand models draw no layout) | not laid out | confirmed |

Hand columns: the notes' bound and the hand current model's range (widened by its stated accuracy) from each sizing record; gain and S11 where the record gives its hand figure at the worst corner-temperature (lna_fb's are its low-frequency model's, the rivals' their in-band models'). Pre-layout columns: the benches of the full form, worst over the corner-temperatures the row's bench runs.

## Decisions and reasons

- **nf_db** (Noise figure, worst over band): confirmed at 5.5 dB. Hand analysis says 5.5 dB is reachable inside 3 mA and 1.2 V: the best rival's low-frequency bound with the fitted gamma is 4.72 dB at its worst corner-temperature (lna_fb, SS 125 C; 3.41 dB at TT 27 C), 0.78 dB below the limit, with the circuit's own noise 1.37 times hotter at 125 C (the standard NF keeps the source at 290 K) already in it. The other topologies' bounds lie above the limit (lna_cs 7.45 dB: the shunt resistor alone costs 3 dB; lna_cg 6.51 dB: 1 + gamma_gm T/T0 with gm pinned near 1/Rs by the match): findings of the comparison, no reason to revise. The best rival's pre-layout 5.60 dB at SS 125 C misses by 0.1 dB (6.45 dB after extraction): a design gap, left open on the delivered LNA's list. Computed from the build: lna_cs pre 8.168 dB at SS 125 C (margin -2.67 dB), hand bound 7.45 dB at SS 125 C (margin -1.95 dB); lna_fb pre 4.815 dB at SS 125 C (margin +0.68 dB), hand bound 4.06 dB at SS 125 C (margin +1.44 dB), post RC 5.309 dB at SS 125 C (margin +0.19 dB); lna_cg pre 7.011 dB at SS 125 C (margin -1.51 dB), hand bound 6.51 dB at SS 125 C (margin -1.01 dB). The circuit's own noise at 125 C carries T/T0 = 1.37 (the source held at T0 = 290 K).
- **s11_db** (Input match S11, worst over band): confirmed at -10 dB. Every rival's hand model puts its match inside -10 dB and every rival meets it pre layout at all 9 corner-temperatures (worst -10.78 dB lna_fb FF -40 C, -11.48 lna_cs, -11.10 lna_cg): a resistive 50 ohm match holds over 0.3-0.9 GHz while the input capacitance stays under about 2.4 pF. Computed from the build: lna_cs pre -11.481 dB at FF 125 C (margin +1.48 dB); lna_fb pre -12.500 dB at FF 125 C (margin +2.50 dB), post RC -10.635 dB at FF 125 C (margin +0.64 dB); lna_cg pre -11.104 dB at FF 125 C (margin +1.10 dB).
- **gain_db** (Voltage gain |V(OUT)/V(IN)|, worst over band): confirmed at 14 dB. Reachable in the hand analysis and in simulation (worst lna_fb 16.68 dB, lna_cs 15.02 dB at SS 125 C); lna_cg's 12.57 dB at SS 125 C is its headroom-limited finding (gain = (1 + eta) (gm/Id) V_RL with the gate at 1.2 V), not a reason to revise. Computed from the build: lna_cs pre 15.015 dB at SS 125 C (margin +1.01 dB); lna_fb pre 17.356 dB at FF 125 C (margin +3.36 dB), post RC 16.278 dB at SS 125 C (margin +2.28 dB); lna_cg pre 12.572 dB at SS 125 C (margin -1.43 dB).
- **idd_ma** (Supply current): confirmed at 3 mA. The 3 mA is the budget every rival is sized to; each hand current model's claimed range and every simulated corner-temperature sit inside it (worst 2.93 mA, lna_fb FF 125 C). Computed from the build: lna_cs pre 2.916 mA at FF 125 C (margin +0.08 mA); lna_fb pre 2.782 mA at FF 125 C (margin +0.22 mA), post RC 2.819 mA at FF 125 C (margin +0.18 mA); lna_cg pre 1.300 mA at FF 125 C (margin +1.70 mA).
- **iip3_dbm** (IIP3, two tones near 900 MHz (coherent FFT of a .tran)): confirmed at -10 dBm. All three rivals clear it at every corner-temperature pre layout (worst -8.63 dBm, lna_cg FF 125 C; lna_fb -4.49, lna_cs -5.92 dBm). Computed from the build: lna_cs pre -5.896 dBm at FF 125 C (margin +4.10 dBm); lna_fb pre -6.257 dBm at SS -40 C (margin +3.74 dBm), post RC -5.322 dBm at SS -40 C (margin +4.68 dBm); lna_cg pre -8.629 dBm at FF 125 C (margin +1.37 dBm).
- **area_mm2** (Cell area, guard ring and bypass capacitors included): confirmed at 0.02 mm2. lna_fb as laid out when this was decided (commit c0c79c1; `make layout CELL=lna_fb`, build/lna_fb/layout.json) measured 0.01784 mm2 with its guard ring and bypass, inside the limit; the other rivals' MiM plates (lna_cs 18.0 pF in 0.0089 mm2, lna_cg 29.1 pF in 0.0145 mm2, against that layout's 33.7 pF in 0.0168 mm2) leave their layouts room to meet it. Computed from the build: lna_cs not laid out, its MiM 18.0 pF in 0.0089 mm2 of plates; lna_fb laid out at 0.01887 mm2 (margin +0.00113 mm2), its MiM 34.3 pF in 0.0171 mm2 of plates; lna_cg not laid out, its MiM 29.0 pF in 0.0145 mm2 of plates.

Margin: how far inside the limit a figure is (negative: a miss). The stretch rows (Upper -3 dB edge; Reverse isolation |V(IN)/V(OUT)|, output driven, 0.9 GHz; PSRR at 10 MHz, 20log(A_signal/A_supply); Input P1dB) are measured and printed and gate nothing; they are not decided here.
