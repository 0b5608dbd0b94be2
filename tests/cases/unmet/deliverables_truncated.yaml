# The first lines of spec/deliverables.yaml, cut mid-entry: refused, naming the file
entries:
  - id: stretch_rows_measured
    section: Specification table (stretch rows)
    what: [the stretch rows
