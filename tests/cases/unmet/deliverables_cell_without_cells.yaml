# {cell} in an entry that names no cells: refused, naming the entry
entries:
  - id: layout_{cell}
    section: Build order, step 4
    what: "{cell} laid out"
    artifacts: ["build/{cell}/{cell}.gds"]
    proof: {tests: ["tests/test_second_route.py::test_area_agrees_with_klayouts_bounding_box[{cell}]"]}
