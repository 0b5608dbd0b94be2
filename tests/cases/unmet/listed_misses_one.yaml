# One listed miss: the one list prints it and a release is refused while it stands
misses:
  - {test: "tests/test_example.py::test_fails_on_the_truth", reason: "the example's reason"}
