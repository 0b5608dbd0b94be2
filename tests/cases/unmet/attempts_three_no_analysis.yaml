# Three recorded attempts at NF without an out-of-reach analysis: a release must be refused
rows:
  nf_db:
    attempts:
      - {date: 2026-12-01, change: "coupling 22 -> 39 pF", figure: 5.90, command: "make check CELL=lna_fb FORM=short", analysis: "the MiM area bought 0.3 dB"}
      - {date: 2026-12-02, change: "gate fingers contacted at both ends", figure: 5.70, command: "make check CELL=lna_fb FORM=short", analysis: "0.2 dB from the gate resistance"}
      - {date: 2026-12-03, change: "bias 2.3 -> 2.8 mA", figure: 5.60, command: "make check CELL=lna_fb FORM=short", analysis: "current capped by FF 125 C"}
