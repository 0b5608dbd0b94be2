# An entry with artifacts but no proof: refused, naming the entry
entries:
  - id: noise_library
    section: Build order, step 1
    what: noise library in code
    artifacts: [zaslimlna/noise.py]
    proof: {}
