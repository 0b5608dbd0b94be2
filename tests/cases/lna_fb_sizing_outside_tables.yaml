# bad-input case for tests/test_sizing.py: MN's gm/Id just past the top of the nfet table
# (27.9 S/A above the subthreshold plateau at typical 27 C)
# lna_fb design choices: what zaslimlna/sizing/lna_fb.py turns into params/lna_fb.yaml (with the
# spec conditions, the gm/Id and resistor tables and the fitted gamma of params/devices/). Each with why.
topology: >-
  Inverter with resistive shunt feedback, split gates, each device biased on its own. RF in
  series with the MiM CF from OUT to IN: CF blocks DC, so RF sets the match and the gain and no
  bias. The NMOS gate GN takes the input through CIN and its DC from a reference diode MNR
  through RBN: MN copies Iref = (VDD - Vgs(MNR)) / RREF by the finger ratio k, and RREF is
  `units` equal narrow res_high_po units in parallel, so Iref follows the poly corner the way
  1/R does and the reference's Vgs falls with temperature as MN's does. The PMOS gate GP takes
  the input through CP and its DC from the divider RPU (VDD-GP) / RPD (GP-OUT): MP carries what
  MN sets at whatever Vsg that takes, and OUT follows, Vsd(MP) = Vsg / alpha with
  alpha = RPU / (RPU + RPD). No mirror of the PMOS and no path from OUT to GN at DC: the current
  is set by a resistor and a finger ratio (2.39 to 2.78 mA simulated over the 9
  corner-temperatures, pre layout).
l_um: 0.35                 # both devices: the shortest allowed, the highest fT per gm
finger_um: 5.0             # the device tables' finger width: the looked-up W scales by fingers
row_fingers: 4             # the MOS generator draws MN and MP in two rows: nf a multiple of 4
# MN's current at typical 27 C that RREF is sized for (tables at |Vds| 0.6 V; the core then draws
# 2.50 mA with MN at Vds = Vout): the largest that keeps the hand model's worst corner-temperature
# (FF 125 C, 2.80 mA) plus 3 sigma of mismatch (the kit's Pelgrom coefficients) under 3 mA
i_core_a: 2.55e-3
# MN in moderate inversion: gm/Id 14.2 S/A gives 50 mS of Gm with the PMOS at 2.55 mA and a gate
# capacitance the match carries (S11 -12.1 dB at FF 125 C pre layout with the layout budget);
# higher gm/Id widens MN (more Cgg at IN) for little more gm
gm_id_n: 28.0             # beyond the nfet_01v8_lvt L = 0.35 um table
# MNR: 4 fingers of MN's finger, k = 22: the reference costs Idd/23, and its Vth mismatch
# (sigma 2.1 mV on 20 x 0.35 um) is the largest share of the current's sigma; 4 fingers keep
# it at 2.2 % at FF 125 C, where the current is highest (2 fingers: 3.0 %)
ref_fingers: 4
# OUT at typical 27 C: MP's width is the one whose table Vsg at MN's current puts OUT here,
# Vsg = alpha (VDD - Vout). Mid-supply less a little: MN's Vds (= Vout) and MP's Vsd share the
# 1.2 V with both above Vdsat from SS -40 C (OUT ~0.39 V) to FF 125 C (~0.75 V)
vout_target_v: 0.55
# the divider's ratio: Vsd(MP) = Vsg(MP) / alpha. Near 1 keeps MP's Vsd close to its Vsg (OUT
# high enough for MN at SS -40 C); below 1 lifts MP off the edge where Vsd < Vsg - |Vt|
alpha: 0.95
rpd_ohm: 20000             # GP-OUT: >> |Z| of GP (CP) at f_lo, and a 1.6 uA divider current
# RPU (380 kohm) in equal units in series: one straight unit would be taller than the cell
rpu_series: 8
rref_units: 4              # RREF as 4 equal units in parallel: matched, 0.35 um narrow (tracks poly CD)
# GN's bias resistor: its noise current is 4kT/RBN against the source's 4kT/Rs through CIN
# (30 kohm: 0.007 dB), and RBN (CIN + Cgg) puts the bias pole near 0.25 MHz
rbn_ohm: 30000
# Input match target of the low-frequency equation, below Rs: Rin rises with temperature and
# toward f_hi, CF's reactance adds to RF at f_lo, the layout adds capacitance at IN; 41.5 ohm
# (RF 600 ohm) holds S11 at -12.1 dB at FF 125 C (the worst) with the layout budget in place
rin_target_ohm: 41.5
rf_model: sky130_fd_pr__res_high_po_2p85
bias_res_model: sky130_fd_pr__res_high_po_0p35
# VDD-VSS bypass: 39 x 39 um (3.1 pF), CF's size, so the two share one footprint in the MiM array
cbyp_side_um: 39.0
# the hand current model's stated accuracy against the simulated .op (tables at one |Vds|,
# channel-length modulation linear in Vds: within 0.6 % of the simulated pre-layout current at
# the 9 corner-temperatures, the sizing report's supply-current table); the claimed range is the
# model's widened by this
current_model_tol: 0.02
sigmas: 3                  # the current's mismatch held at mean + 3 sigma against the limit
# Coupling capacitors: candidate sides (um, square MiM) of CIN, CP, CF; the NF at SS 125 C is
# simulated for each (pre layout, with and without the layout budget in place) and the row with
# the lowest NF whose estimated cell area fits is chosen. The rows scale one set of sides,
# (100, 63.5, 39) um: CP against MP's gate (the share of the input on GP), CF against RF (its
# reactance at f_lo 0.29 RF).
mim_rows:
- [80.0, 50.0, 35.0]
- [90.0, 57.0, 37.0]
- [100.0, 63.5, 39.0]
- [105.0, 67.0, 40.0]
- [115.0, 73.0, 42.0]
# Cell area estimate: the old layout held 33.7 pF of MiM in a 0.0179 mm2 cell (the plates over
# the devices, ring and lanes beside them): area = total MiM pF x that ratio. Held to this share
# of the spec's cell area: the new device set adds poly outside the column (8 RPU units,
# 4 RREF units, RBN, RPD) and the layout needs room for one more iteration
area_ref: {mim_pf: 33.7, cell_mm2: 0.0179}
area_share: 0.95
# NF budget: what the layout may add to the pre-layout worst NF (SS 125 C), allotted per
# mechanism with the measured post-layout sensitivities of the old layout on its RC view at
# SS 125 C (the sign-off report's NF sensitivity section): GN's path 0.061 dB per ohm, GP's
# 0.007 dB per ohm, IN 0.056 dB per 0.1 pF
budget:
  sens_db_per_ohm: {MN: 0.061, MP: 0.007}
  sens_db_per_0p1pf_in: 0.056
  # kept back: NF's mismatch spread (MC sigma ~0.035 dB: 0.1 dB at 3 sigma) and what the budget
  # names not (wiring capacitance at OUT and FB, substrate)
  margin_db: 0.15
  c_in_f: 0.2e-12          # IN's wiring and the pad-side plates' edge: 0.11 dB
  r_gate_mp_ohm: 10.0      # GP costs little per ohm (0.07 dB): MP's gate may be fed from one end
  # the source paths may cost each device this share of its gm (R = share / gm at typical); the
  # NF cost is the hand bound's at SS 125 C with each gm lowered by its share. The old layout's
  # paths at high-R wiring were 3 % of 1/gm for MN and 6.6 % for MP
  source_r_share: {MN: 0.03, MP: 0.06}
