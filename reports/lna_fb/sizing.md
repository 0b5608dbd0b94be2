# lna_fb: sizing from theory

Made at commit 710583a4b1b0: `make sizing CELL=lna_fb` (zaslimlna/sizing/lna_fb.py writes params/lna_fb.yaml and build/lna_fb/sizing.json) and this report by `make signoff FORM=full` (measured columns from the full form). Design choices, each with its reason: params/sizing/lna_fb.yaml. Device data: params/devices/ (gm/Id tables, fitted gamma, poly-resistor tables), all at the corner-temperature named.

## Topology

Inverter with resistive shunt feedback, split gates, each device biased on its own. RF in series with the MiM CF from OUT to IN: CF blocks DC, so RF sets the match and the gain and no bias. The NMOS gate GN takes the input through CIN and its DC from a reference diode MNR through RBN: MN copies Iref = (VDD - Vgs(MNR)) / RREF by the finger ratio k, and RREF is `units` equal narrow res_high_po units in parallel, so Iref follows the poly corner the way 1/R does and the reference's Vgs falls with temperature as MN's does. The PMOS gate GP takes the input through CP and its DC from the divider RPU (VDD-GP) / RPD (GP-OUT): MP carries what MN sets at whatever Vsg that takes, and OUT follows, Vsd(MP) = Vsg / alpha with alpha = RPU / (RPU + RPD). No mirror of the PMOS and no path from OUT to GN at DC: the current is set by a resistor and a finger ratio (2.39 to 2.78 mA simulated over the 9 corner-temperatures, pre layout).

## Equations

- Sizes (typical 27 C tables): MN's width for gm/Id 14.2 S/A at 2.55 mA; MNR 4 fingers, k = nf(MN)/nf(MNR); RREF = units x (VDD - Vgs(MNR at Iref)) / Iref, Iref = I/k; MP's width the one whose Vsg at I puts OUT at 0.55 V, Vsg = alpha (VDD - Vout), alpha = 0.95; RPU = RPD alpha / (1 - alpha) in 8 units.
- Input match (low frequency: coupling MiMs and CF short, device capacitances open): Rin = (Rf + ro) / (1 + Gm ro); Rf = Rin_t (1 + Gm ro) - ro with Rin_t = 41.5 ohm. Gm = gmn + gmp, ro = 1/(gdsn + gdsp). Voltage gain Av = (Gm Rf - 1) ro / (ro + Rf).
- NF bound (zaslimlna/sizing/nf_bounds.py): the shunt-feedback inverter's low-frequency noise factor with the fitted gamma of the corner at the device's gm/Id; bias resistors, gate noise, wiring left out: a lower bound.
- Current (hand model, tables only): Iref = (VDD - Vgs(MNR)) / RREF; I_MN = k Iref (1 + lam (Vout - Vtab)) / (1 + lam (Vgs(MNR) - Vtab)); Vout = VDD - Vsg(MP) / alpha; Idd = I_MN + Iref. lam = gds/Id of the table row, Vtab the tables' |Vds|.
- Current mismatch (Pelgrom, the kit's coefficients): sigma of Vth = A_VT / sqrt(W L) for MNR and MN; RREF's unit: body A_R / sqrt(w l), head A_head / sqrt(w); dIref/Iref = -a dR/R - b dVt(MNR), a = Vr / (Vr + 1/(gm/Id)), b = 1 / (Vr + 1/(gm/Id)); dI_MN/I_MN = dIref/Iref + (gm/Id) (dVt(MNR) - dVt(MN)). Coefficients read from $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt; $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice: sw_mm_sky130_fd_pr__res_high_po; $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice: sw_mm_sky130_fd_pr__res_generic_po_head; $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice: rhead_ps: a_vt_n = 0.005456, a_r_body = 0.0206, a_r_head = 0.063, rhead_ps = 345.831. Left out: MP's and the divider's mismatch (they move OUT, which moves MN's current only through lam).

## The design (typical, 27 C)

- MN: nfet_01v8_lvt, L = 0.35 um, 88 fingers of 5.0 um = 440 um (the table's width 440.0 um, to a multiple of 4 fingers); gm/Id at the hand point 14.2 S/A
- MP: pfet_01v8_lvt, 72 fingers = 360 um (the table's 364.7 um for Vsg 0.617 V); gm/Id 6.2 S/A
- MNR: 4 fingers = 20 um, k = 22; RREF 4 x res_high_po_0p35 l = 18.54 um in parallel (4853 ohm)
- Iref 116.0 uA, MN 2.505 mA, Idd 2.621 mA; Vgs(MNR) 0.637 V, Vout 0.555 V, Vsg(MP) 0.612 V
- RBN l = 29.18 um (30 kohm); RPD l = 19.13 um (20 kohm); RPU 8 x l = 46.77 um in series (380 kohm)
- RF res_high_po_2p85, l = 4.02 um, 601 ohm; Rin 41.5 ohm; Av 13.48 (22.6 dB); gmn 35.7 mS, gmp 15.5 mS, ro 498 ohm
- gate capacitance at the input 1.66 pF
- MiM (sides um): CIN 100 x 100, CP 63.5 x 63.5, CF 39 x 39, CBYP 39 x 39

## Over the corner-temperatures (hand)

| corner | T C | Idd mA | Iref uA | Vout V | alpha | gm/Id n, p | Gm mS | Rf ohm | Rin ohm | Av dB | gamma n, p | NF bound dB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.493 | 113.6 | 0.479 | 0.9500 | 16.6, 7.7 | 57.7 | 587 | 37.9 | 23.2 | 1.58, 0.83 | 2.04 |
| tt | 27 | 2.621 | 116.0 | 0.555 | 0.9500 | 14.2, 6.2 | 51.1 | 601 | 41.5 | 22.6 | 1.74, 0.86 | 2.84 |
| tt | 125 | 2.709 | 116.3 | 0.670 | 0.9501 | 11.9, 4.9 | 43.7 | 631 | 47.9 | 21.7 | 1.90, 0.92 | 4.01 |
| ss | -40 | 2.382 | 111.6 | 0.389 | 0.9500 | 16.5, 8.3 | 56.2 | 585 | 37.9 | 23.2 | 1.59, 0.82 | 2.07 |
| ss | 27 | 2.518 | 114.2 | 0.468 | 0.9500 | 14.1, 6.6 | 49.8 | 599 | 41.4 | 22.6 | 1.74, 0.85 | 2.88 |
| ss | 125 | 2.615 | 114.7 | 0.586 | 0.9501 | 11.8, 5.2 | 42.7 | 629 | 47.4 | 21.8 | 1.91, 0.91 | 4.06 |
| ff | -40 | 2.601 | 115.2 | 0.566 | 0.9500 | 16.7, 7.0 | 59.0 | 590 | 38.1 | 23.2 | 1.57, 0.84 | 2.02 |
| ff | 27 | 2.721 | 117.5 | 0.640 | 0.9500 | 14.4, 5.7 | 52.3 | 603 | 41.8 | 22.6 | 1.73, 0.87 | 2.81 |
| ff | 125 | 2.799 | 117.5 | 0.751 | 0.9501 | 12.1, 4.6 | 44.7 | 633 | 48.5 | 21.6 | 1.89, 0.92 | 3.97 |

## Supply current: the claimed range against the simulation

Claimed: the hand model's range widened by its stated accuracy (2%): **2.334 to 2.855 mA** (tests/test_sizing.py holds the supply current the short form's small-signal bench simulates, pre layout and post layout (RC view), inside it at each of its 9 corner-temperatures (spec/lna.yaml forms.short.smallsig)).

| corner | T C | hand mA | pre mA | post (RC) mA | pre / hand |
|---|---|---|---|---|---|
| tt | -40 | 2.493 | 2.492 | 2.526 | -0.06 % |
| tt | 27 | 2.621 | 2.621 | 2.649 | +0.01 % |
| tt | 125 | 2.709 | 2.708 | 2.728 | -0.04 % |
| ss | -40 | 2.382 | 2.386 | 2.398 | +0.19 % |
| ss | 27 | 2.518 | 2.527 | 2.533 | +0.36 % |
| ss | 125 | 2.615 | 2.626 | 2.626 | +0.41 % |
| ff | -40 | 2.601 | 2.588 | 2.639 | -0.51 % |
| ff | 27 | 2.721 | 2.708 | 2.752 | -0.47 % |
| ff | 125 | 2.799 | 2.782 | 2.819 | -0.60 % |

## Current mismatch: Pelgrom against the Monte Carlo

Hand: the worst corner-temperature with 3 sigma is ff 125 C: 2.799 mA x (1 + 3 x 2.18 %) = **2.982 mA** against 3 mA.

| corner | T C | sigma(Idd) hand % | MNR Vth % | MN Vth % | RREF % |
|---|---|---|---|---|---|
| tt | -40 | 3.03 | 2.92 | 0.70 | 0.39 |
| tt | 27 | 2.58 | 2.48 | 0.60 | 0.39 |
| tt | 125 | 2.15 | 2.05 | 0.50 | 0.38 |
| ss | -40 | 2.99 | 2.88 | 0.69 | 0.39 |
| ss | 27 | 2.54 | 2.44 | 0.59 | 0.39 |
| ss | 125 | 2.11 | 2.02 | 0.50 | 0.38 |
| ff | -40 | 3.07 | 2.96 | 0.70 | 0.39 |
| ff | 27 | 2.62 | 2.52 | 0.60 | 0.39 |
| ff | 125 | 2.18 | 2.09 | 0.51 | 0.38 |

Fixed-seed Monte Carlo (the kit's <corner>_mm sections, process and mismatch; sigma with n - 1):

| view | section | T C | n | Idd mean mA | sigma mA | sigma % | hand sigma % | mean + 3 sigma mA | NF mean dB | NF mean + 3 sigma dB | gain mean - 3 sigma dB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| post | ff_mm | 125 | 30 | 2.809 | 0.0392 | 1.39 | 2.18 | 2.926 | 5.045 | 5.121 | 16.30 |
| post | ss_mm | 125 | 30 | 2.618 | 0.0353 | 1.35 | 2.11 | 2.724 | 5.316 | 5.389 | 16.08 |
| post | tt_mm | 27 | 30 | 2.638 | 0.0429 | 1.63 | 2.58 | 2.767 | 3.763 | 3.832 | 17.88 |
| pre | ff_mm | 125 | 30 | 2.773 | 0.0521 | 1.88 | 2.18 | 2.929 | 4.782 | 4.887 | 17.09 |
| pre | ss_mm | 125 | 30 | 2.617 | 0.0480 | 1.83 | 2.11 | 2.761 | 4.822 | 4.922 | 17.77 |
| pre | tt_mm | 27 | 30 | 2.611 | 0.0578 | 2.21 | 2.58 | 2.784 | 3.470 | 3.565 | 19.03 |

## Coupling capacitors: NF against MiM area

Each row of sides simulated pre layout at SS 125 C (the small-signal bench, worst NF over the band), without and with the layout budget below in place (a copy of the rendered netlist with the gate resistances in series between each coupling MiM and its gate and the capacitance from IN to VSS; the product template carries no ideal element). Cell area estimate: total MiM x the old layout's 0.0179 mm2 per 33.7 pF, held to 0.95 x 0.02 mm2. GN budget: what the row's pre-layout NF leaves for MN's gate path. Chosen: the lowest NF that fits.

| CIN, CP, CF, CBYP sides um | total MiM pF | plates mm2 | cell estimate mm2 | NF pre dB | NF with budget dB | S11 with budget dB | GN budget ohm | |
|---|---|---|---|---|---|---|---|---|
| 80, 50, 35, 39 | 23.4 | 0.0116 | 0.0125 | 4.965 | 5.174 | -13.53 | 1.49 |  |
| 90, 57, 37, 39 | 28.6 | 0.0142 | 0.0152 | 4.876 | 5.130 | -14.06 | 2.94 |  |
| 100, 63.5, 39, 39 | 34.3 | 0.0171 | 0.0182 | 4.815 | 5.100 | -14.45 | 3.94 | **chosen** |
| 105, 67, 40, 39 | 37.5 | 0.0186 | 0.0199 | 4.790 | 5.087 | -14.62 | 4.35 | over the area |
| 115, 73, 42, 39 | 43.9 | 0.0218 | 0.0233 | 4.752 | 5.069 | -14.89 | 4.97 | over the area |

## NF budget of the layout

The layout's share at SS 125 C: 5.5 dB - 0.15 dB kept back - 4.815 dB pre layout = **0.535 dB**, allotted with the old layout's post-layout sensitivities (params/sizing/lna_fb.yaml `budget`: its RC view at SS 125 C: 0.061 dB per ohm in GN's path, 0.007 dB per ohm in GP's, 0.056 dB per 0.1 pF at IN).

| item | budget | NF share dB |
|---|---|---|
| extra capacitance IN-VSS | 0.20 pF | 0.112 |
| source paths (MN, MP) | 0.84 ohm, 3.88 ohm (3%, 6% of gm; hand bound) | 0.112 |
| gate path GP (MP) `r_gate_budget_ohm.MP` | 10.00 ohm | 0.070 |
| gate path GN (MN) `r_gate_budget_ohm.MN` | 3.94 ohm | 0.240 |

Simulated with the gate and IN budget in place: NF 5.100 dB (+0.284 dB against the 0.422 dB the old sensitivities predict).

Extracted gate paths (hrhc, the style paired with SS; build/lna_fb/gate_res.json):

| path | budget ohm | RC view ohm | squares ohm | |
|---|---|---|---|---|
| MN | 3.94 | 1.67 | 1.82 | inside |
| MP | 10.00 | 2.12 | 2.24 | inside |

## NF bound against the simulated NF

Hand bound (this design's hand operating point) beside the simulated worst-over-band NF. The bound test (tests/test_nf_bound.py) recomputes the bound at each simulated operating point and holds the simulated NF above it.

| corner | T C | bound dB | pre NF dB | post (RC) NF dB |
|---|---|---|---|---|
| tt | -40 | 2.04 | 2.53 | 2.77 |
| tt | 27 | 2.84 | 3.46 | 3.76 |
| tt | 125 | 4.01 | 4.78 | 5.13 |
| ss | -40 | 2.07 | 2.56 | 2.90 |
| ss | 27 | 2.88 | 3.50 | 3.92 |
| ss | 125 | 4.06 | 4.82 | 5.31 |
| ff | -40 | 2.02 | 2.51 | 2.68 |
| ff | 27 | 2.81 | 3.44 | 3.65 |
| ff | 125 | 3.97 | 4.77 | 5.04 |

## Source paths: allowed against the layout

| path | allowed ohm | squares (nom) ohm | RC view (nom) ohm |
|---|---|---|---|
| MN sources -> VSS | 0.84 | 0.46 | 0.50 |
| MP sources -> VDD | 3.88 | 1.30 | 1.48 |

## Area

Cell 180.96 x 104.26 um = 0.01887 mm2 (limit 0.02 mm2; the sizing's estimate 0.0182 mm2). Footprints (um2; the MiM plates sit over the core, so they overlap the devices):

| MiM plates | devices (under MiM) | poly resistors | tap rings | not under a plate (routing, lanes) |
|---|---|---|---|---|
| 17275 | 305 (16) | 740 | 276 | 1592 |
