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
    w: 360.0
    l: 0.35
    nf: 72
  mpr:
    model: sky130_fd_pr__pfet_01v8_lvt
    w: 20.0
    l: 0.35
    nf: 4
  mnr:
    model: sky130_fd_pr__nfet_01v8_lvt
    w: 10.0
    l: 0.35
    nf: 2
  mn2:
    model: sky130_fd_pr__nfet_01v8_lvt
    w: 10.0
    l: 0.35
    nf: 2
  rf:
    model: sky130_fd_pr__res_high_po_2p85
    l: 2.42
  rref:
    model: sky130_fd_pr__res_high_po_0p35
    l: 4.26
  rbp:
    model: sky130_fd_pr__res_high_po_0p35
    l: 19.13
  cin:
    model: sky130_fd_pr__cap_mim_m3_1
    w: 107.5
    l: 107.5
  cp:
    model: sky130_fd_pr__cap_mim_m3_1
    w: 52.5
    l: 52.5
  cbyp:
    model: sky130_fd_pr__cap_mim_m3_1
    w: 52.5
    l: 47.0
