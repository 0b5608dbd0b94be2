# bad-input case for tests/test_devices.py: device bench settings without their `gates`
devices:
  nfet_01v8_lvt: {model: sky130_fd_pr__nfet_01v8_lvt, polarity: 1}
lengths_um: [0.35]
w_finger_um: 5.0
nf: 2
vgs_lo_v: -0.3
vgs_hi_v: 1.2
gamma: {template: device_gamma.spice.j2}
table: {template: device_table.spice.j2}
