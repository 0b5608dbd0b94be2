"""The specification table frozen at the first milestone: its limits and their digest.

    python -m zaslimlna.freeze --write      (once, when the milestone decides; never again)
    python -m zaslimlna.freeze              (compare spec/lna.yaml with the frozen limits)

spec/lna.limits.frozen holds, per row, the direction and the specification's figure (a limit
never changes), and a sha256 digest over them. spec.load() holds spec/lna.yaml to it, and refuses
the table without its `milestone` block: a limit edited afterwards, by any amount, is refused,
naming the row.
"""
import hashlib
import json
import sys
from pathlib import Path

from . import ROOT, yamlio
from .errors import FlowError

FROZEN = ROOT / "spec" / "lna.limits.frozen"


def limits(spec: dict) -> list[list]:
    """[id, dir, limit, stretch] of every row, in table order."""
    return [[r["id"], r["dir"], r["limit"], r["stretch"]]
            for r in spec["rows"]]


def digest(rows: list[list]) -> str:
    text = json.dumps(rows, separators=(",", ":"), sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def render(spec: dict) -> str:
    rows = limits(spec)
    out = ["# The limits of spec/lna.yaml as the first milestone froze them (reports/milestone1.md).",
           "# Written once by `python -m zaslimlna.freeze --write`; spec.load() refuses a table whose",
           "# limits differ from these. Per row: [id, dir, limit, stretch].",
           f"milestone: {spec['milestone']['number']}",
           "rows:"]
    out += [f"  - {json.dumps(r)}" for r in rows]
    out.append(f"sha256: {digest(rows)}")
    return "\n".join(out) + "\n"


def check(spec: dict, spec_path: Path, frozen: Path | None = None) -> None:
    """FlowError naming each row whose limits changed since the freeze (or a tampered digest)."""
    frozen = frozen or FROZEN
    data = yamlio.load_file(frozen, "frozen limits", " (written by `python -m zaslimlna.freeze "
                                                     "--write` at the milestone)")
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list) or "sha256" not in data:
        raise FlowError(f"{frozen}: needs `rows` and `sha256`")
    for i, r in enumerate(data["rows"]):
        if not (isinstance(r, list) and len(r) == 4 and isinstance(r[0], str)):
            raise FlowError(f"{frozen}: row {i} is not [id, dir, limit, stretch]: {r!r}")
    frozen_rows = [list(r) for r in data["rows"]]
    if digest(frozen_rows) != data["sha256"]:
        raise FlowError(f"{frozen}: its rows no longer match its sha256: the frozen limits were edited")
    now = {r[0]: r for r in limits(spec)}
    was = {r[0]: r for r in frozen_rows}
    changed = [f"{rid}: frozen {was[rid][1:3]}, now {now.get(rid, ['', 'absent'])[1:3]}"
               for rid in was if now.get(rid) != was[rid]]
    changed += [f"{rid}: not in the frozen table" for rid in now if rid not in was]
    if changed:
        raise FlowError(f"{spec_path}: limits changed after milestone {data.get('milestone')} froze "
                        f"the table ({frozen}): " + "; ".join(changed))


def main(argv=None) -> int:
    from . import spec as speclib
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["--write"]:
            data = speclib.load(check_frozen=False)
            if "milestone" not in data:
                raise FlowError(f"{speclib.SPEC}: no `milestone`: nothing to freeze")
            FROZEN.write_text(render(data))
            print(f"{FROZEN}: {len(data['rows'])} rows frozen")
            return 0
        if argv:
            print("usage: python -m zaslimlna.freeze [--write]", file=sys.stderr)
            return 2
        speclib.load()
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"{speclib.SPEC}: the limits are the frozen ones ({FROZEN})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
