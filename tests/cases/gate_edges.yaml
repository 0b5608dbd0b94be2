# Figures for tests/test_gate_edges.py. `base` meets every binding row of spec/lna.yaml with
# margin, at every corner-temperature and view; each case moves ONE figure of it to its limit
# (must pass) or `step` past it on the failing side (must be a MISS).
step: 0.01
base:
  nf_db: 4.0
  s11_db: -15.0
  gain_db: 16.0
  idd_ma: 2.0
  iip3_dbm: -5.0
  f3db_hi_ghz: 1.5
  rev_iso_db: -20.0
  psrr_db: 4.0
  p1db_dbm: -15.0
  area_mm2: 0.015
