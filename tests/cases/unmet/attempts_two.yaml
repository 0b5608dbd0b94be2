# Two recorded attempts at NF: a release must be refused (three are needed, and an analysis)
rows:
  nf_db:
    attempts:
      - {date: 2026-12-01, change: "coupling 22 -> 39 pF", figure: 5.90, command: "make check CELL=lna_fb FORM=short", analysis: "the MiM area bought 0.3 dB"}
      - {date: 2026-12-02, change: "gate fingers contacted at both ends", figure: 5.70, command: "make check CELL=lna_fb FORM=short", analysis: "0.2 dB from the gate resistance"}
    out_of_reach: "the notes' bound with the fitted gamma sits at 5.6 dB at SS 125 C"
