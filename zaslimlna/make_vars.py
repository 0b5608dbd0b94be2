"""Make variables from the data files: `python -m zaslimlna.make_vars > build/vars.mk`.

FORMS (the forms a FORM= may name), RC_<corner>, RC_STYLES, DEV_CORNERS_<form> from spec/lna.yaml; DEVICES from benches/devices.yaml;
SECOND_CORNER (the model section the second routes run) from benches/second_route.yaml;
RIVALS, DELIVERED, LAID_OUT_<cell> from spec/rivals.yaml.
"""
import sys

from . import device_bench, rivals, second_route, spec
from .errors import FlowError


def main(argv=None) -> int:
    if argv if argv is not None else sys.argv[1:]:
        print("usage: python -m zaslimlna.make_vars   (Make variables from spec/lna.yaml and "
              "benches/devices.yaml, benches/second_route.yaml)", file=sys.stderr)
        return 2
    try:
        print(f"FORMS := {' '.join(spec.FORMS)}\n" + spec.make_vars(spec.load()) + device_bench.make_vars(device_bench.settings())
              + second_route.make_vars(second_route.settings()) + rivals.make_vars(rivals.load()),
              end="")
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
