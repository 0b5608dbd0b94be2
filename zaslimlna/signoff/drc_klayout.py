"""KLayout sky130A_mr.drc (feol, beol, offgrid): `python3 -m zaslimlna.signoff.drc_klayout GDS CELL OUT.json`.

The deck's report database is kept beside the JSON as OUT.lyrdb; `judge` reads it alone, so a
copied and edited report can be fed to the same verdict.
"""
import re
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import kit
from .common import cli, need_cell, need_file, read_text, run, write_json
from ..errors import FlowError

THREADS = 1  # one thread per tool run (project rule)
# The deck's switches this run sets (-rd name=1): its FEOL, BEOL and off-grid sections run.
SWITCHES = {"feol": 1, "beol": 1, "offgrid": 1}
# Every condition of the deck that guards a rule, as this run decides it: the sections switched
# on above; seal, floating_met off and sram_exclude on (the deck's defaults, not passed); the
# aluminium back end the deck chooses itself (`backend_flow = AL`). A rule under any other
# condition makes the deck unreadable to `deck_categories`: which categories it runs is unknown.
CONDITIONS = {"FEOL": True, "BEOL": True, "OFFGRID": True, "SEAL": False, "FLOATING_MET": False,
              "SRAM_EXCLUDE": True, "backend_flow = AL": True}
_OUTPUT = re.compile(r"""\.output\(\s*(["'])(.+?)\1""")
_OPENER = re.compile(r"^(if|unless|while|until|class|def|module|case|begin)\b|\bdo(\s*\|[^|]*\|)?$")


def check(gds: Path, cell: str, out_json: Path) -> dict:
    gds = need_cell(need_file(gds, "GDS file"), cell)
    deck = kit.klayout_deck(kit.pdk_root())
    exe = kit.tool("klayout")
    out_json = Path(out_json)
    lyrdb = out_json.with_suffix(".lyrdb").resolve()
    lyrdb.parent.mkdir(parents=True, exist_ok=True)
    lyrdb.unlink(missing_ok=True)  # a stale report must not be judged
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="drc_klayout_") as tmp:
        run([exe, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
             "-rd", f"report={lyrdb}", *(a for k, v in SWITCHES.items() for a in ("-rd", f"{k}={v}")),
             "-rd", f"thr={THREADS}"], cwd=Path(tmp))
    if not lyrdb.is_file():
        raise FlowError(f"klayout wrote no report {lyrdb}")
    report = {"tool": "klayout", "deck": str(deck), "cell": cell, "gds": str(gds),
              "switches": {**SWITCHES, "thr": THREADS},
              **judge(lyrdb, deck, cell), "seconds": round(time.monotonic() - t0, 2)}
    write_json(out_json, report)
    return report


def deck_categories(deck: Path) -> tuple[set[str], set[str]]:
    """(the rule categories this run of the deck writes, every category the deck names), read from
    the deck: the names of its `.output("name", ...)` calls, those under a condition CONDITIONS
    turns off left out of the first set. FlowError naming deck:line for a rule under a condition
    not in CONDITIONS, or blocks that do not balance."""
    deck = Path(deck)
    stack: list[tuple[str | None, bool]] = []   # (condition or None for a non-if block, branch)
    run, named = set(), set()
    for lineno, raw in enumerate(read_text(deck, "KLayout DRC deck").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        first = line.split()[0]
        if first == "end":
            if not stack:
                raise FlowError(f"{deck}:{lineno}: `end` closes no block")
            stack.pop()
            continue
        if first in ("else", "elsif"):
            if not stack or stack[-1][0] is None:
                raise FlowError(f"{deck}:{lineno}: `{first}` outside an `if`")
            if first == "elsif":
                stack[-1] = (line, False)   # unknown: a rule under it is refused below
            else:
                stack[-1] = (stack[-1][0], not stack[-1][1])
            continue
        for _, name in _OUTPUT.findall(line):
            named.add(name)
            on = True
            for cond, branch in stack:
                if cond is None:
                    continue
                if cond not in CONDITIONS:
                    raise FlowError(f"{deck}:{lineno}: rule `{name}` under the condition `{cond}`, "
                                    f"which the judge cannot decide (knows {', '.join(CONDITIONS)})")
                on = on and CONDITIONS[cond] == branch
            if on:
                run.add(name)
        code = line.split(" #", 1)[0].strip()
        if _OPENER.search(code):
            cond = code[3:].strip() if first == "if" else None
            stack.append((cond, True))
    if stack:
        raise FlowError(f"{deck}: {len(stack)} block(s) not closed: the deck does not read")
    if not run:
        raise FlowError(f"{deck}: no `.output(...)` rule runs with {CONDITIONS}")
    return run, named


def judge(lyrdb: Path, deck: Path | None = None, cell: str | None = None) -> dict:
    """Verdict on a report database: pass only when it parses as one, has an <items> list, holds
    no <item> anywhere, lists every rule category this run of the deck (`deck`, the kit's by
    default) writes and none it does not name, and (given `cell`) is of that top cell. A report of
    a deck that ran no rule has no categories: it fails. Items are counted per category, the
    first marker of each kept."""
    lyrdb = need_file(lyrdb, "KLayout report database")
    deck = Path(deck) if deck else kit.klayout_deck(kit.pdk_root())
    expected, named = deck_categories(deck)
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as exc:  # a truncated report is not a clean one
        return {"errors": None, "rules": {}, "first": {}, "report": str(lyrdb), "pass": False,
                "categories": 0, "reason": f"{lyrdb}: unreadable report database ({exc})"}
    rules, first = count_items(root)
    reasons = []
    if rules:
        reasons.append("DRC items: " + ", ".join(f"{n} {c}" for c, n in sorted(rules.items())))
    if root.tag != "report-database" or root.find("items") is None:
        reasons.append(f"{lyrdb}: not a report database with an <items> list (root <{root.tag}>)")
    cats = {(c.findtext("name") or "").strip() for c in root.iterfind("categories/category")}
    if not cats:
        reasons.append(f"{lyrdb}: no rule categories (the deck {deck.name} writes {len(expected)} "
                       f"in this run): a deck that ran no rule")
    else:
        missing, alien = sorted(expected - cats), sorted(cats - named)
        if missing:
            reasons.append(f"{lyrdb}: {len(missing)} of the deck's {len(expected)} rule categories "
                           f"missing ({', '.join(missing[:5])})")
        if alien:
            reasons.append(f"{lyrdb}: categories the deck {deck.name} does not name "
                           f"({', '.join(alien[:5])})")
    top = (root.findtext("top-cell") or "").strip()
    if cell is not None and top != cell:
        reasons.append(f"{lyrdb}: report of top cell `{top}`, not `{cell}`")
    return {"errors": sum(rules.values()), "rules": rules, "first": first, "report": str(lyrdb),
            "categories": len(cats), "pass": not reasons,
            "reason": "; ".join(reasons) or f"no item in the report, {len(cats)} rule categories"}


def count_items(root: ET.Element) -> tuple[dict, dict]:
    """Count items per category, wherever they sit; keep the first marker of each for a human."""
    rules, first = {}, {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
        if cat not in first:
            first[cat] = (item.findtext("values/value") or "").strip()[:200]
    return rules, first


def main(gds, cell, out_json):
    report = check(Path(gds), cell, Path(out_json))
    print(f"klayout drc {cell}: {report['errors']} errors in {report['seconds']} s"
          f" ({'pass' if report['pass'] else 'FAIL: ' + report['reason']})")
    for rule, n in sorted(report["rules"].items()):
        print(f"  {n:5d}  {rule}  {report['first'].get(rule, '')}")
    return report["pass"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.drc_klayout GDS CELL OUT.json", 3)
