# A listed miss without its reason: refused
misses:
  - {test: "tests/test_example.py::test_fails_on_the_truth"}
