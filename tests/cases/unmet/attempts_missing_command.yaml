# An attempt without the command that measured it: refused, naming the file, row and attempt
rows:
  nf_db:
    attempts:
      - {date: 2026-12-01, change: "coupling 22 -> 39 pF", figure: 5.90, analysis: "the MiM area bought 0.3 dB"}
