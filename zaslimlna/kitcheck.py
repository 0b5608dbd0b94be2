"""`python -m zaslimlna.kitcheck`: stop the flow with `nokit: <why>` when the kit or a tool is missing."""
import sys

from . import kit
from .errors import NoKit


def main() -> int:
    try:
        root = kit.pdk_root()
        for name in kit.TOOLS:
            kit.tool(name)
    except NoKit as exc:
        print(str(exc), file=sys.stderr)
        return 1
    print(f"kit: {root}; tools: {', '.join(kit.TOOLS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
