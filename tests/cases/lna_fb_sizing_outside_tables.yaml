# bad-input case for tests/test_sizing.py: a PMOS gm/Id search no table reaches
# lna_fb design choices: what zaslimlna/sizing/lna_fb.py turns into params/lna_fb.yaml (with the
# spec conditions, the gm/Id tables and the fitted gamma of params/devices/). Each with why.
topology: >-
  Inverter with resistive shunt feedback, split gates. The NMOS gate takes the input through
  CIN and its DC from OUT through RF (the NMOS is diode-connected at DC, so OUT sits at Vgs_n,
  about VDD/2 at every corner); the PMOS gate takes the input through CP and its DC from a
  reference mirror (RBP), which sets the current: Iref = (VDD - Vgs(MNR)) / RREF, mirrored by
  MN2 into the PMOS diode MPR, and by MPR into MP with the finger ratio k.
l_um: 0.35                 # both devices: the shortest allowed (brief), the highest fT per gm
finger_um: 5.0             # the device tables' finger width: the looked-up W scales by fingers
# gm/Id searched for the two input devices (S/A): from moderate to weak inversion
search:
  gm_id_n: [10, 18, 1.0]   # start, stop, step
  gm_id_p: [40, 41, 1.0]    # beyond any pfet density of the tables
# Gate capacitance the input may carry at f_hi: with Rin = Rs an input capacitance C gives
# |S11| = wCRs/sqrt(4 + (wCRs)^2) (-10 dB at 2.4 pF, 0.9 GHz); Rin moves some 20% over PVT and
# the Miller part of Cgd adds, so the gate capacitances get 1.5 pF.
cgg_budget_f: 1.4e-12
# Supply current at the worst corner-temperature of the hand model, as a share of the limit
# (the rest is for what the hand model leaves out: mismatch, the RC view's drops)
current_share: 0.96
ref_fingers: 2             # MNR, MN2 (NMOS reference and its mirror): one 2-finger device each
mirror_fingers_p: 4        # MPR: MP's nf / this = k, about 45 (the reference costs 2/k)
# Input match target of the LF equation: below Rs, because Rin rises with temperature and toward
# f_hi (Gm and the loop gain fall, the layout adds ~0.3 pF at the input and ~0.25 pF at OUT):
# 45 ohm at typical puts the hot, high-frequency end near 55 ohm (both -10 dB with margin)
rin_target_ohm: 37
# CIN alone may take |S11| to this at f_lo (series reactance X: |S11| = X / |2 Rs - jX|)
cin_s11_db: -13.0
# CP against the PMOS gate capacitance: the share of the input that reaches the PMOS gate
cp_divider: 0.88
rbp_ohm: 20000             # PMOS gate bias resistor: > 20 x |Z| of the gate node at f_lo
# VDD-VSS bypass: fills the column under CP, over the devices (its VSS bottom plate shields
# them from the signal plates); at least this much
cbyp_min_f: 2.0e-12
lane_um: 5.0               # between CP and CBYP: the via stacks of GN, GP and VDD (capm.2b clear)
band_um: 3.0               # under CBYP's capm: the VSS plate's via2 row onto MN's sources
rf_model: sky130_fd_pr__res_high_po_2p85
bias_res_model: sky130_fd_pr__res_high_po_0p35
# what the source paths may add before the devices lose 5% of their gm (x 1/gm)
source_r_share: 0.05
