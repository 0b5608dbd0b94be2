# bad-input case for tests/test_sizing.py: params/lna_fb.yaml without the PMOS `mp`
cell: lna_fb
pins:
- IN
- OUT
- VDD
- VSS
sd_half: 0.14
devices:
  mn:
    model: sky130_fd_pr__nfet_01v8_lvt
    w: 440.0
    l: 0.35
    nf: 88
  mnr:
    model: sky130_fd_pr__nfet_01v8_lvt
    w: 20.0
    l: 0.35
    nf: 4
  rref:
    model: sky130_fd_pr__res_high_po_0p35
    l: 18.54
    units: 4
  rbn:
    model: sky130_fd_pr__res_high_po_0p35
    l: 29.18
  rpu:
    model: sky130_fd_pr__res_high_po_0p35
    l: 46.77
    series: 8
  rpd:
    model: sky130_fd_pr__res_high_po_0p35
    l: 19.13
  rf:
    model: sky130_fd_pr__res_high_po_2p85
    l: 4.02
  cf:
    model: sky130_fd_pr__cap_mim_m3_1
    w: 39.0
    l: 39.0
  cin:
    model: sky130_fd_pr__cap_mim_m3_1
    w: 100.0
    l: 100.0
  cp:
    model: sky130_fd_pr__cap_mim_m3_1
    w: 63.5
    l: 63.5
  cbyp:
    model: sky130_fd_pr__cap_mim_m3_1
    w: 39.0
    l: 39.0
