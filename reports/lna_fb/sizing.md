# lna_fb: sizing from theory

Made by `make sizing CELL=lna_fb` (zaslimlna/sizing/lna_fb.py writes params/lna_fb.yaml and build/lna_fb/sizing.json) and this report by `make signoff FORM=full` (measured columns from the full form). Design choices, each with its reason: params/sizing/lna_fb.yaml. Device data: params/devices/ (gm/Id tables, fitted gamma, poly-resistor tables), all at the corner-temperature named.

## Topology

Inverter with resistive shunt feedback, split gates. The NMOS gate takes the input through CIN and its DC from OUT through RF (the NMOS is diode-connected at DC, so OUT sits at Vgs_n, about VDD/2 at every corner); the PMOS gate takes the input through CP and its DC from a reference mirror (RBP), which sets the current: Iref = (VDD - Vgs(MNR)) / RREF, mirrored by MN2 into the PMOS diode MPR, and by MPR into MP with the finger ratio k.

## Equations (low frequency: coupling capacitors short, device capacitances open)

- Input match: Rin = (Rf + ro) / (1 + Gm ro); Rf = Rin_t (1 + Gm ro) - ro with Rin_t = 37 ohm (below Rs = 50 ohm: Rin rises with temperature and toward f_hi). Gm = gmn + gmp, ro = 1/(gdsn + gdsp).
- Voltage gain: Av = (Gm Rf - 1) ro / (ro + Rf).
- NF bound (zaslimlna/sizing/nf_bounds.py, derived from the notes' two-port method): F = 1 + (T/T0) (H_f^2 Gf + H_d^2 (gamma_n gmn + gamma_p gmp)) / (H_s^2 G) with the nodal transfers of the source, Rf and drain noise to OUT. Assumptions: low frequency (no gate noise, no Miller, coupling dividers lossless), drain noise 4kT gamma_gm gm with the fitted gamma of the corner at the device's gm/Id, the source at 290 K, bias resistors, substrate, gate and wiring resistance left out: a lower bound.
- Current (hand model, tables only): Iref = (VDD - Vgs(MNR)) / RREF; MN2 into MPR with (Vds(MN2) - Vds(MNR)) gds/Id; MPR into MP (x k) with (Vsd(MP) - Vsd(MPR)) gds/Id, Vsd(MPR) = Vsg(MPR), Vsd(MP) = VDD - Vout, Vout = Vgs(MN).

## Search

gm/Id of the NMOS and PMOS searched; each pair at the core current that puts the hand model's worst corner at 96% of the current limit; kept: gate capacitance at typical <= 1.60 pF; chosen: the lowest worst-corner NF bound.

| gm/Id n | gm/Id p | worst NF bound dB | Cgg pF | note |
|---|---|---|---|---|
| 10 | 7 | 6.02 | 1.18 |  |
| 10 | 7.5 | 5.76 | 1.28 |  |
| 10 | 8 | 5.72 | 1.35 |  |
| 10 | 8.5 | 5.51 | 1.46 |  |
| 10 | 9 | 5.37 | 1.57 |  |
| 10 | 9.5 | 5.21 | 1.69 | over the C budget |
| 10 | 10 | 5.15 | 1.82 | over the C budget |
| 10 | 10.5 | 5.01 | 1.96 | over the C budget |
| 10 | 11 | 4.87 | 2.14 | over the C budget |
| 11 | 7 | 5.72 | 1.22 |  |
| 11 | 7.5 | 5.49 | 1.32 |  |
| 11 | 8 | 5.26 | 1.44 |  |
| 11 | 8.5 | 5.15 | 1.53 |  |
| 11 | 9 | 5.06 | 1.63 | over the C budget |
| 11 | 9.5 | 4.93 | 1.75 | over the C budget |
| 11 | 10 | 4.80 | 1.89 | over the C budget |
| 11 | 10.5 | 4.76 | 2.01 | over the C budget |
| 11 | 11 | 4.64 | 2.19 | over the C budget |
| 12 | 7 | 5.27 | 1.33 |  |
| 12 | 7.5 | 5.16 | 1.41 |  |
| 12 | 8 | 5.01 | 1.51 |  |
| 12 | 8.5 | 4.88 | 1.62 | over the C budget |
| 12 | 9 | 4.82 | 1.70 | over the C budget |
| 12 | 9.5 | 4.69 | 1.82 | over the C budget |
| 12 | 10 | 4.62 | 1.95 | over the C budget |
| 12 | 10.5 | 4.50 | 2.10 | over the C budget |
| 12 | 11 | 4.41 | 2.26 | over the C budget |
| 13 | 7 | 4.97 | 1.44 |  |
| 13 | 7.5 | 4.81 | 1.54 |  |
| 13 | 8 | 4.75 | 1.61 | over the C budget |
| 13 | 8.5 | 4.62 | 1.73 | over the C budget |
| 13 | 9 | 4.55 | 1.81 | over the C budget |
| 13 | 9.5 | 4.45 | 1.93 | over the C budget |
| 13 | 10 | 4.40 | 2.04 | over the C budget |
| 13 | 10.5 | 4.30 | 2.19 | over the C budget |
| 13 | 11 | 4.26 | 2.33 | over the C budget |
| 14 | 7 | 4.72 | 1.57 | **chosen** |
| 14 | 7.5 | 4.57 | 1.67 | over the C budget |
| 14 | 8 | 4.51 | 1.74 | over the C budget |
| 14 | 8.5 | 4.42 | 1.83 | over the C budget |
| 14 | 9 | 4.33 | 1.94 | over the C budget |
| 14 | 9.5 | 4.24 | 2.06 | over the C budget |
| 14 | 10 | 4.17 | 2.17 | over the C budget |
| 14 | 10.5 | 4.14 | 2.28 | over the C budget |
| 14 | 11 | 4.05 | 2.46 | over the C budget |
| 15 | 7 | 4.46 | 1.76 | over the C budget |
| 15 | 7.5 | 4.39 | 1.82 | over the C budget |
| 15 | 8 | 4.32 | 1.89 | over the C budget |
| 15 | 8.5 | 4.21 | 2.00 | over the C budget |
| 15 | 9 | 4.15 | 2.09 | over the C budget |
| 15 | 9.5 | 4.08 | 2.19 | over the C budget |
| 15 | 10 | 4.02 | 2.30 | over the C budget |
| 15 | 10.5 | 3.94 | 2.45 | over the C budget |
| 15 | 11 | 3.90 | 2.60 | over the C budget |
| 16 | 7 | 4.28 | 1.94 | over the C budget |
| 16 | 7.5 | 4.18 | 2.03 | over the C budget |
| 16 | 8 | 4.12 | 2.10 | over the C budget |
| 16 | 8.5 | 4.04 | 2.19 | over the C budget |
| 16 | 9 | 3.96 | 2.30 | over the C budget |
| 16 | 9.5 | 3.89 | 2.40 | over the C budget |
| 16 | 10 | 3.84 | 2.52 | over the C budget |
| 16 | 10.5 | 3.80 | 2.62 | over the C budget |
| 16 | 11 | 3.75 | 2.77 | over the C budget |

36 pairs left the tables (a corner's density outside the gm/Id or gamma range), e.g. R = 163 ohm is outside the table (200 to 3788 ohm).

## The design (typical, 27 C)

- MN: nfet_01v8_lvt, L = 0.35 um, 72 fingers of 5.0 um = 360 um, gm/Id 14 S/A
- MP: pfet_01v8_lvt, 88 fingers = 440 um, gm/Id 7 S/A
- core current 2.197 mA; reference 99.9 uA in each of two branches (k = 22): the bias costs 0.200 mA of 2.371 mA
- gmn 30.4 mS, gmp 15.3 mS, ro 547 ohm
- RF res_high_po_2p85, l = 2.42 um, 419 ohm; Rin 37.1 ohm; Av 10.29 (20.2 dB)
- RREF res_high_po_0p35 l = 4.26 um; RBP l = 19.13 um (20 kohm)
- CIN 23.10 pF (107.5 um square: its reactance alone gives S11 -13.0 dB at 0.3 GHz); CP 5.64 pF (53.0 um: 88% of the input on the PMOS gate); CBYP 4.97 pF (53.0 x 46.5 um, the column under CP)
- gate capacitance at the input 1.57 pF

## Over the corner-temperatures (hand)

| corner | T C | I total mA | core mA | Vout V | gm/Id n, p | Gm mS | Rf ohm | Rin ohm | Av dB | gamma n, p | NF bound dB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.107 | 1.914 | 0.661 | 16.9, 8.8 | 49.2 | 410 | 34.6 | 20.7 | 1.58, 0.81 | 2.58 |
| tt | 27 | 2.371 | 2.172 | 0.640 | 14.0, 7.1 | 45.8 | 419 | 37.1 | 20.2 | 1.74, 0.86 | 3.41 |
| tt | 125 | 2.632 | 2.430 | 0.615 | 11.4, 5.6 | 41.3 | 438 | 41.5 | 19.6 | 1.91, 0.91 | 4.55 |
| ss | -40 | 1.839 | 1.653 | 0.680 | 17.4, 9.7 | 44.8 | 409 | 36.0 | 20.3 | 1.57, 0.79 | 2.75 |
| ss | 27 | 2.122 | 1.930 | 0.660 | 14.4, 7.6 | 42.5 | 417 | 38.1 | 19.9 | 1.74, 0.84 | 3.58 |
| ss | 125 | 2.397 | 2.201 | 0.636 | 11.6, 6.0 | 38.7 | 436 | 42.1 | 19.4 | 1.91, 0.90 | 4.72 |
| ff | -40 | 2.380 | 2.180 | 0.641 | 16.4, 8.0 | 53.2 | 412 | 33.6 | 21.0 | 1.58, 0.83 | 2.45 |
| ff | 27 | 2.626 | 2.421 | 0.620 | 13.7, 6.5 | 48.9 | 420 | 36.4 | 20.5 | 1.74, 0.86 | 3.27 |
| ff | 125 | 2.879 | 2.671 | 0.595 | 11.2, 5.2 | 43.8 | 439 | 41.1 | 19.7 | 1.91, 0.92 | 4.39 |

## Supply current: the claimed range against the simulation

Claimed: the hand model's range widened by its stated accuracy (8%): **1.692 to 3.109 mA** (tests/test_sizing.py holds every measured corner-temperature inside it).

| corner | T C | hand mA | pre mA | post (RC) mA |
|---|---|---|---|---|
| tt | -40 | 2.107 | 2.133 | 2.097 |
| tt | 27 | 2.371 | 2.373 | 2.323 |
| tt | 125 | 2.632 | 2.640 | 2.577 |
| ss | -40 | 1.839 | 1.915 | 1.844 |
| ss | 27 | 2.122 | 2.156 | 2.068 |
| ss | 125 | 2.397 | 2.405 | 2.302 |
| ff | -40 | 2.380 | 2.369 | 2.357 |
| ff | 27 | 2.626 | 2.612 | 2.589 |
| ff | 125 | 2.879 | 2.934 | 2.900 |

## NF bound against the simulated NF

Hand bound (this design's hand operating point) beside the simulated worst-over-band NF. The bound test (tests/test_nf_bound.py) recomputes the bound at each simulated operating point and holds the simulated NF above it.

| corner | T C | bound dB | pre NF dB | post (RC) NF dB |
|---|---|---|---|---|
| tt | -40 | 2.58 | 3.13 | 3.64 |
| tt | 27 | 3.41 | 4.12 | 4.70 |
| tt | 125 | 4.55 | 5.42 | 6.06 |
| ss | -40 | 2.75 | 3.25 | 3.98 |
| ss | 27 | 3.58 | 4.27 | 5.08 |
| ss | 125 | 4.72 | 5.59 | 6.49 |
| ff | -40 | 2.45 | 3.02 | 3.38 |
| ff | 27 | 3.27 | 3.99 | 4.41 |
| ff | 125 | 4.39 | 5.22 | 5.69 |

## Source paths: allowed against the layout

Allowed: what costs a device 5% of its gm (R = 0.05 / gm at typical).

| path | allowed ohm | squares (nom) ohm | RC view (nom) ohm |
|---|---|---|---|
| MN sources -> VSS | 1.64 | 0.53 | 0.54 |
| MP sources -> VDD | 3.26 | 2.82 | 2.93 |

## Area

Cell 166.06 x 107.78 um = 0.01790 mm2 (limit 0.02 mm2). Footprints (um2; the MiM plates sit over the core, so they overlap the devices):

| MiM plates | devices (under MiM) | poly resistors | tap rings | not under a plate (routing, lanes) |
|---|---|---|---|---|
| 17100 | 573 (573) | 64 | 274 | 798 |
