# lna_cs: sizing from theory (a rival, pre-layout)

Made at commit ae527e753eea: `make sizing CELL=lna_cs` (zaslimlna/sizing/lna_cs.py writes params/lna_cs.yaml and build/lna_cs/sizing.json) and this report by `python -m zaslimlna.sizing.report_lna_cs full reports/lna_cs/sizing.md` (measured columns: the schematic's benches, full form; this rival is not laid out (spec/rivals.yaml laid_out: false), so there are no post-layout columns and no area). Design choices, each with its reason: params/sizing/lna_cs.yaml. Device data: params/devices/ (gm/Id tables, fitted gamma, poly-resistor tables), all at the corner-temperature named.

## Topology

Common source behind a shunt input termination (notes figure 1.1), made complementary: R1 (res_high_po fingers in parallel) from IN to VSS terminates the port (IN sits at 0 V DC, as the port does, so R1 carries no current and needs no DC block); the input drives both gates of an NMOS/PMOS pair that share one current (current reuse: Gm = gmn + gmp for one current), through CIN (NMOS gate) and CP (PMOS gate). The NMOS gate takes its DC from OUT through RB, a high-value bias resistor (MN is diode-connected at DC, so OUT sits at Vgs(MN), 0.6-0.7 V at every corner-temperature); RB/(1 + A) seen at the input stays far above R1, so it is bias, not shunt feedback. The PMOS is the current source: RREF into the NMOS diode MNR sets Iref = (VDD - Vgs(MNR))/RREF, MN2 copies it into the PMOS diode MPR, MPR into MP (finger ratio k), through RBP: lna_fb's bias. Why this way round: the lvt PMOS's threshold nearly vanishes at FF 125 C (Vsg 0.37 V at the pair's density), so a diode-connected MP would pin OUT at VDD - 0.37 V with MP at the edge of saturation (simulated: gds 2.9 mS instead of 1.4, 2.5 dB of gain lost); the NMOS's Vgs holds OUT near mid-rail. The gain is set by RL from OUT to a MiM (CRL) to VSS: no DC current in it, so the whole supply current stays in the pair.

### Why the complementary CS is this topology's best

The same search (gm/Id of the devices and R1, the same current budget, S11 and gain targets, the same coupling-capacitor and load rules) sized each way to build the CS behind a shunt termination (zaslimlna/sizing/lna_cs.py `weigh`):

| variant | gm/Id n, p | W n, p um | R1 ohm | RL ohm | core mA (TT 27) | signal Gm mS (TT 27) | input C at f_hi pF | NF bound TT 27 dB | worst NF bound dB |
|---|---|---|---|---|---|---|---|---|---|
| inverter: NMOS and PMOS both driven (current reuse), RL + CRL to VSS | 10, 7 | 160, 460 | 72.5 | 411 | 2.29 | 37.3 | 1.29 | 5.95 | 7.45 |
| nmos_pmos_load: NMOS driven, PMOS current source (gate at AC ground) as the DC load, RL + CRL | 16, 9 | 520, 780 | 80 | 2143 | 2.04 | 34.7 | 1.54 | 7.05 | 8.83 |
| nmos_res_load: NMOS driven, RL to VDD carries the current (no PMOS) | 13, no PMOS | 380, 0 | 77.5 | 286 | 2.76 | 35.9 | 1.35 | 6.59 | 8.36 |

The current-reuse pair wins by 0.90 dB of worst-corner bound over the next (nmos_res_load). At one current the pair delivers Gm = (gm/Id_n + gm/Id_p) Id while its drain noise is gamma_n gmn + gamma_p gmp, and the fitted PMOS gamma_gm (0.85 at TT 27 C) is about half the NMOS's (1.74): the bound's device term (gamma_n gmn + gamma_p gmp)/Gm^2 falls below gamma_n/gmn of the NMOS alone. A PMOS current-source load carries the same PMOS noise without its gain; RL to VDD spends the 1.2 V on the resistor; and either NMOS-only stage needs a wider NMOS for its Gm, with more Miller capacitance (Cgd per um: NMOS 0.26 fF, PMOS 0.02 fF), which pulls R1 down for the match.

## Equations

Low frequency (coupling capacitors short, device capacitances open):

- Input match: Rin = R1 || RB/(1 + A0) ~ R1. R1 = 72.5 ohm at TT 27 C (4 fingers of res_high_po_2p85, l = 1.29 um, in parallel), above Rs = 50 ohm: |S11| at low frequency = (R1 - Rs)/(R1 + Rs) = -14.7 dB; RB/(1 + A0) = 2.00 kohm.
- Voltage gain: A0 = Gm / (gdsn + gdsp + 1/RL) = 37.3 mS / (1.77 + 2.43) mS = 8.86 (18.9 dB) at TT 27 C.
- NF bound (zaslimlna/sizing/nf_bounds.py cs_shunt_factor, the bound of the notes' figure 1.1 (RF Integrated Circuits: Notes, Unit 3, section 2.2) with R1 != Rs, an inverter's Gm = gmn + gmp and the load's noise): F = 1 + (T/T0) [Rs/R1 + (gamma_n gmn + gamma_p gmp + g_load) Rs/(Gm Rp)^2], Rp = Rs || R1, g_load = Re(1/(RL + 1/(j w CRL))) at 0.3 GHz, where it is least. With R1 = Rs and one device it is the notes' F = 2 + 4 gamma/(gm Rs): never below 3 dB. At TT 27 C: Rs/R1 = 0.69, Rp = 29.6 ohm, device term 2.10, load term 0.05: 5.95 dB. Assumptions: no gate noise, no Miller, coupling dividers lossless, RB/RBP and the reference left out, drain noise 4kT gamma_gm gm with the fitted gamma of the corner at the device's gm/Id, the source at 290 K: a lower bound.
- In the band (the nodal model, `nodal`): GN, GP, OUT solved with V(IN) = 1, each gate with its coupling capacitor, its gate capacitance (the tables' .ac Cgg, overlaps included) and Cgd to OUT, RB, RBP, the load branch, the drain capacitances and the bench's 200 fF; Zin gives S11, V(OUT) the gain. Cgd (1 - A) with A lagging puts a conductance at the input that grows with frequency (the notes' phase-lag argument): at 0.9 GHz, TT 27 C, Zin = 53.4 -25.7j ohm against R1 = 72.5, with 1.29 pF of shunt capacitance (with R1 = Rs, -10 dB at 0.9 GHz takes 2.36 pF in shunt).
- Current (hand model, tables only, lna_fb's bias): Iref = (VDD - Vgs(MNR)) / RREF; MN2 into MPR with (Vds(MN2) - Vds(MNR)) gds/Id; MPR into MP (x k) with (Vsd(MP) - Vsd(MPR)) gds/Id, Vsd(MPR) = Vsg(MPR), Vsd(MP) = VDD - Vout, Vout = Vgs(MN).

## Search

gm/Id of MN and MP and the termination R1 searched. Each gm/Id pair is sized at the core current that puts the hand model's worst corner-temperature at 96% of the current limit; RL is then chosen so that the worst corner-temperature's hand gain at 0.9 GHz is 15.5 dB (the 14 dB row with margin); CIN and CP put 90% of V(IN) on their gates. Kept: the hand S11 at or below -11.5 dB over the band at every corner-temperature (the -10 dB row with margin). Chosen: the lowest worst-corner NF bound. The bound falls as R1 rises and S11 rises with it, so each pair's best is its highest R1 on target; the table gives that bound (dB) and R1 (ohm) per pair, the chosen one in bold; '-' = no R1 of the search on target (too much input capacitance); 'x' = a corner-temperature leaves the tables or the fitted gamma, or the gain target is out of reach (32 of 617 points; e.g. gm/Id 8, 5: gm/Id = 4.31434 S/A is outside the fitted points of pfet_01v8_lvt L = 0.35 um (5 to 20 S/A)).

| gm/Id n \ p | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|
| 8 | x | x | 7.59 (72.5) | 7.52 (67.5) | 7.68 (60) | - | - |
| 9 | x | x | 7.52 (72.5) | 7.50 (67.5) | 7.75 (57.5) | - | - |
| 10 | x | x | **7.45 (72.5)** | 7.55 (65) | 7.72 (57.5) | - | - |
| 11 | x | x | 7.50 (70) | 7.56 (62.5) | 8.12 (50) | - | - |
| 12 | x | x | 7.53 (67.5) | 7.80 (57.5) | - | - | - |
| 13 | x | x | 7.75 (60) | - | - | - | - |
| 14 | x | x | 8.12 (52.5) | - | - | - | - |
| 15 | x | x | - | - | - | - | - |
| 16 | x | x | - | - | - | - | - |
| 17 | x | x | x | x | x | x | x |
| 18 | x | x | x | x | x | x | x |

## The design (typical, 27 C)

- MN: nfet_01v8_lvt, L = 0.35 um, 32 fingers of 5.0 um = 160 um, gm/Id 10 S/A; gmn 21.7 mS
- MP: pfet_01v8_lvt, 92 fingers = 460 um, gm/Id 7 S/A; gmp 15.6 mS; ro = 1/(gdsn + gdsp) = 563 ohm
- core current 2.294 mA (the sizing point); hand at TT 27 C 2.170 mA in the pair, 99.8 + 98.8 uA in the two reference branches (k = 23), 2.369 mA in all; OUT at 0.709 V
- R1: 4 x res_high_po_2p85 l = 1.29 um in parallel = 72.5 ohm (searched: 72.5 ohm)
- RL: 1 x res_high_po_2p85 l = 2.35 um = 411 ohm; CRL 1.29 pF (25.5 um square: |X| = 1 RL at 0.3 GHz)
- CIN 6.63 pF (57.5 um square), CP 7.88 pF (63.0 um): 90% of V(IN) on the gates against Cgg + Cgd A (MN 0.37 + 0.042 A pF, MP 0.79 + 0.009 A pF); CBYP 2 pF (31.5 um)
- Bias: RREF res_high_po_0p35 l = 4.27 um into MNR (2 fingers); MN2 (2 fingers) into MPR (4 fingers); RB l = 18.86 um (19.7 kohm, OUT to GN: 40 Rs (1 + A)); RBP l = 19.13 um (20 kohm)
- MiM in all: 17.8 pF

## Over the corner-temperatures: hand against the pre-layout benches

Hand: this design's hand model at the corner-temperature. Sim: the schematic's benches (full form), worst over the band as the spec folds it.

| corner | T C | gm/Id n, p | Gm mS | R1 ohm | gamma n, p | I hand mA | I sim mA | gain hand dB | gain sim dB | S11 hand dB | S11 sim dB | IIP3 sim dBm | -3 dB sim GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 12.4, 9.0 | 40.8 | 71.3 | 1.61, 0.81 | 2.101 | 2.133 | 17.25 | 16.99 | -12.73 | -12.61 | -4.73 | 1.78 |
| tt | 27 | 10.0, 7.2 | 37.3 | 72.5 | 1.74, 0.85 | 2.369 | 2.369 | 16.55 | 16.22 | -12.28 | -12.24 | -5.02 | 1.76 |
| tt | 125 | 8.0, 5.7 | 33.3 | 75.2 | 1.89, 0.91 | 2.631 | 2.626 | 15.74 | 15.31 | -11.72 | -11.71 | -5.54 | 1.75 |
| ss | -40 | 13.0, 9.9 | 37.5 | 71.0 | 1.62, 0.79 | 1.825 | 1.914 | 16.84 | 16.61 | -13.11 | -12.94 | -4.52 | 1.69 |
| ss | 27 | 10.4, 7.8 | 34.9 | 72.3 | 1.75, 0.84 | 2.115 | 2.152 | 16.25 | 15.89 | -12.57 | -12.50 | -4.78 | 1.68 |
| ss | 125 | 8.2, 6.2 | 31.5 | 74.9 | 1.90, 0.90 | 2.393 | 2.393 | 15.54 | 15.01 | -11.92 | -11.91 | -5.26 | 1.67 |
| ff | -40 | 11.9, 8.2 | 43.7 | 71.6 | 1.61, 0.82 | 2.381 | 2.370 | 17.53 | 17.29 | -12.36 | -12.27 | -4.97 | 1.88 |
| ff | 27 | 9.7, 6.6 | 39.5 | 72.8 | 1.73, 0.86 | 2.630 | 2.608 | 16.76 | 16.50 | -12.01 | -11.97 | -5.31 | 1.86 |
| ff | 125 | 7.8, 5.3 | 35.0 | 75.5 | 1.88, 0.92 | 2.881 | 2.916 | 15.88 | 15.56 | -11.52 | -11.48 | -5.90 | 1.87 |

Skewed model sections (informative, they gate nothing; spec/lna.yaml skewed_corners), the same benches:

| section | T C | I mA | gain dB | S11 dB | NF dB | IIP3 dBm |
|---|---|---|---|---|---|---|
| fs | -40 | 2.149 | 16.67 | -12.33 | 5.49 | -6.19 |
| fs | 27 | 2.380 | 15.84 | -12.03 | 6.70 | -6.22 |
| fs | 125 | 2.715 | 14.74 | -11.50 | 8.13 | -5.75 |
| sf | -40 | 2.103 | 17.16 | -12.87 | 5.24 | -3.47 |
| sf | 27 | 2.357 | 16.46 | -12.43 | 6.43 | -3.77 |
| sf | 125 | 2.613 | 15.66 | -11.85 | 7.88 | -4.66 |

## Supply current: the claimed range

Claimed: the hand model's range over the corner-temperatures widened by its stated accuracy (8%): **1.679 to 3.111 mA** (tests/test_sizing.py holds the supply current the short form's small-signal bench simulates, pre layout, inside it at each of its 9 corner-temperatures (spec/lna.yaml forms.short.smallsig)). Simulated: 1.914 to 2.916 mA.

## The notes' bound against the simulated NF

The bound at this design's hand operating point, with the fitted gamma_gm of the corner-temperature at each device's gm/Id, beside the simulated NF (pre; its best and its worst over the band). The bound test (tests/test_nf_bound.py) recomputes the bound at each simulated operating point (bound_factor) and holds the simulated NF above it.

| corner | T C | gamma_gm n | gamma_gm p | bound dB | sim NF best dB | sim NF worst dB | sim - bound dB |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.61 | 0.81 | 4.84 | 5.25 | 5.34 | 0.41 |
| tt | 27 | 1.74 | 0.85 | 5.95 | 6.45 | 6.55 | 0.50 |
| tt | 125 | 1.89 | 0.91 | 7.30 | 7.88 | 8.01 | 0.58 |
| ss | -40 | 1.62 | 0.79 | 5.02 | 5.38 | 5.47 | 0.36 |
| ss | 27 | 1.75 | 0.84 | 6.11 | 6.58 | 6.69 | 0.47 |
| ss | 125 | 1.90 | 0.90 | 7.45 | 8.04 | 8.17 | 0.59 |
| ff | -40 | 1.61 | 0.82 | 4.71 | 5.14 | 5.23 | 0.44 |
| ff | 27 | 1.73 | 0.86 | 5.81 | 6.32 | 6.43 | 0.51 |
| ff | 125 | 1.88 | 0.92 | 7.16 | 7.71 | 7.84 | 0.55 |

## Rows this design misses, and why

- nf_db: simulated worst 8.17 dB against <= 5.5: **missed**
- s11_db: simulated worst -11.48 dB against <= -10: met
- gain_db: simulated worst 15.01 dB against >= 14: met
- idd_ma: simulated worst 2.92 mA against <= 3: met
- iip3_dbm: simulated worst -5.90 dBm against >= -10: met
- area_mm2: not laid out (spec/rivals.yaml laid_out: false): no area.

**nf_db**: the notes' low-frequency bound, F >= 1 + (T/T0) [Rs/R1 + (gamma_n gmn + gamma_p gmp + g_load) Rs/(Gm Rp)^2], is above 5.5 dB at 6 of 9 corner-temperatures (TT 27 C, TT 125 C, SS 27 C, SS 125 C, FF 27 C, FF 125 C), worst 7.45 dB at SS 125 C: 1 + 1.37 x (0.67 from R1 = 74.9 ohm + 2.59 from the drains at Gm = 31.5 mS + 0.07 from RL). R1 is as high as the match allows (hand S11 -11.5 dB at FF 125 C with 1.35 pF at the input at 0.9 GHz); the limit there needs Gm >= 73 mS (5.1 mA in the pair, over the 3 mA row) or R1 >= 177 ohm (S11 -5.1 dB even at low frequency). With R1 = Rs the notes' 2 + 4 gamma/(gm Rs) is 3 dB before any device noise.

## What limits it

The input capacitance against S11 at the top of the band. Every pF at the input (the pair's gates, and Cgd_n times the gain) forces R1 down toward Rs to hold -11.5 dB at 0.9 GHz, and R1 near Rs is the notes' factor of 2 (3 dB) before any device noise; wider devices would buy Gm at 3 mA only with more capacitance. The current (3 mA, shared by the pair) sets Gm at the chosen density, and the fitted gamma_gm rises with temperature (NMOS 1.74 at TT 27 C, 1.89 at TT 125 C, at the density the pair runs at there) while T/T0 multiplies every own-noise term: the hot corners miss most. The gain row is not what binds: RL is chosen for it, and a lower gain would only raise RL's share of the noise.
