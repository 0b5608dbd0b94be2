"""Deliberate test faults, planted only by the tests: real edits to COPIES in a test's run folder.

One fault a module; each function that edits a copy says so in its first docstring line and names
what it breaks:
  licon_on_gate.py           cut_licon_poly_spacing   a diffusion contact slid onto a gate (DRC)
  open_feedback_resistor.py  open_feedback_resistor   RF's head cut free of its met1 (LVS)
  broken_guard_ring.py       break_guard_ring         a slot through the substrate ring (ring check)
  quarter_device.py          quarter_device           a device at a quarter of its fingers (spec)
gds.py holds the GDS helpers they share. Each layout fault reads gds_in, edits the flat top cell,
writes gds_out (never a build product) and returns what must catch it:
{"fault": ..., "check": [...], "expect": {check: rule ids / verdict words}, "edit": ...}.
The product package (zaslimlna/) holds none of this: tests/test_no_fault_code_in_product.py.
"""
