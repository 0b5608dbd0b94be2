# Cases for tests/test_mc_repeat.py: the Monte Carlo gate (zaslimlna.mc.gate) at its edges.
# `pattern` is standardized: mean 0, sample sigma (ddof=1) exactly 1 (sum 0, sum of squares 7 =
# n - 1), every value exact in binary, so mean + sigma * pattern keeps the mean and sigma exact.
# Its length is the count of `form` (benches/lna_benches.yaml mc.runs); the test checks both.
# Per row: a sigma (exact in binary) and the side the row fails on comes from spec/lna.yaml; the
# test puts the mean where mean -/+ k sigma (k = mc.sigmas) lands exactly ON the limit read from
# the spec (must pass), `step` past it on the failing side (MISS) and `step` inside (pass).
form: short
pattern: [-1.5, -1.0, -0.5, 0.0, 0.0, 0.5, 1.0, 1.5]
step: 0.01
rows:
  gain_db: {sigma: 0.5}      # a min row: mean - 3 sigma against the limit
  nf_db: {sigma: 0.25}       # a max row: mean + 3 sigma against the limit
