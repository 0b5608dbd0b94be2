"""What the specification asks to be built (spec/deliverables.yaml), and whether each entry is.

An entry is built when every artifact exists and its proof holds: every gate JSON says
"pass": true, every test pattern matches at least one test of the last pytest report (JUnit XML,
`make test` writes build/pytest.xml) and every match passed. Nothing here is a typed flag: the
file names where to look, the code looks.
"""
import json
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from . import BUILD, ROOT, rivals, yamlio
from .errors import FlowError

DELIVERABLES = ROOT / "spec" / "deliverables.yaml"
JUNIT = BUILD / "pytest.xml"
ENTRY_KEYS = {"id", "section", "what", "artifacts", "proof", "cells"}
NEED_KEYS = ENTRY_KEYS - {"cells"}
PROOF_KINDS = ("gates", "tests")


def load(path: Path = DELIVERABLES) -> list[dict]:
    """The entries as written (placeholders unexpanded), checked; a malformed file is an error
    naming the file and the entry, never an empty list."""
    data = yamlio.load_file(path, "deliverables file")
    if not isinstance(data, dict) or not isinstance(data.get("entries"), list) or not data["entries"]:
        raise FlowError(f"{path}: needs a non-empty `entries` list")
    seen = set()
    for i, e in enumerate(data["entries"]):
        if not isinstance(e, dict):
            raise FlowError(f"{path}: entry {i} is not a mapping: {e!r}")
        name = e.get("id", f"#{i}")
        missing, extra = sorted(NEED_KEYS - set(e)), sorted(set(e) - ENTRY_KEYS)
        if missing or extra:
            raise FlowError(f"{path}: entry {name}: " + "; ".join(
                ([f"lacks {missing}"] if missing else []) + ([f"unknown keys {extra}"] if extra else [])))
        for key in ("id", "section", "what"):
            if not isinstance(e[key], str) or not e[key].strip():
                raise FlowError(f"{path}: entry {name}: `{key}` must be a non-empty text")
        if not _strings(e["artifacts"]):
            raise FlowError(f"{path}: entry {name}: `artifacts` must be a non-empty list of paths")
        proof = e["proof"]
        if (not isinstance(proof, dict) or set(proof) - set(PROOF_KINDS)
                or not any(proof.get(k) for k in PROOF_KINDS)
                or not all(_strings(v) for v in proof.values())):
            raise FlowError(f"{path}: entry {name}: `proof` needs `gates` and/or `tests`, each a "
                            f"non-empty list of texts, not {proof!r}")
        if "cells" in e:
            if not _strings(e["cells"]) or "{cell}" not in e["id"]:
                raise FlowError(f"{path}: entry {name}: `cells` needs a list of cells and an id "
                                "with {cell}")
        elif "{cell}" in json.dumps(e):
            raise FlowError(f"{path}: entry {name}: uses {{cell}} without `cells`")
        if e["id"] in seen:
            raise FlowError(f"{path}: entry {name} appears twice")
        seen.add(e["id"])
    return data["entries"]


def _strings(v) -> bool:
    return isinstance(v, list) and bool(v) and all(isinstance(x, str) and x.strip() for x in v)


def expand(entries: list[dict], form: str, delivered: str) -> list[dict]:
    """One concrete entry per cell, with {cell}, {form} and {delivered} filled in."""
    out = []
    for e in entries:
        for cell in e.get("cells", [None]):
            def fill(text: str) -> str:
                text = text.replace("{form}", form).replace("{delivered}", delivered)
                return text.replace("{cell}", cell) if cell else text
            out.append({"id": fill(e["id"]), "section": e["section"], "what": fill(e["what"]),
                        "artifacts": [fill(a) for a in e["artifacts"]],
                        "gates": [fill(g) for g in e["proof"].get("gates", [])],
                        "tests": [fill(t) for t in e["proof"].get("tests", [])]})
    return out


def read_junit(path: Path) -> dict[str, str]:
    """{node id: passed|failed|error|skipped|xfailed} of a pytest JUnit XML report."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise FlowError(f"{path}: not a readable pytest report ({exc})") from None
    cases = root.iter("testcase")
    out = {}
    for c in cases:
        cls, name = c.get("classname"), c.get("name")
        if not cls or not name:
            raise FlowError(f"{path}: a testcase without classname or name")
        # classname tests.test_x (or tests.test_x.Class), name test_y[param]
        parts = cls.split(".")
        mod = [p for p in parts if p.startswith("test_")]
        if not mod:
            raise FlowError(f"{path}: testcase classname {cls!r} names no test module")
        k = parts.index(mod[0])
        nodeid = "/".join(parts[:k + 1]) + ".py::" + "::".join(parts[k + 1:] + [name])
        outcome = "passed"
        for child in c:
            if child.tag in ("failure", "error"):
                outcome = "failed" if child.tag == "failure" else "error"
            elif child.tag == "skipped":
                outcome = "xfailed" if "xfail" in (child.get("type") or "") else "skipped"
        out[nodeid] = outcome
    if not out:
        raise FlowError(f"{path}: the pytest report holds no test")
    return out


def pattern_re(pattern: str) -> re.Pattern:
    """A test pattern as a regex over node ids: `*` any characters; a file alone matches its tests;
    a test name without brackets matches it and its parametrizations."""
    rx = re.escape(pattern).replace(r"\*", ".*")
    if "::" not in pattern:
        rx += r"::.*"
    elif "[" not in pattern and "*" not in pattern:
        rx += r"(\[.*\])?"
    return re.compile(rx)


def status(entry: dict, root: Path, tests: dict[str, str] | None, report: Path) -> list[str]:
    """Why the entry is not built yet; [] when it is."""
    why = [f"{a} missing" for a in entry["artifacts"] if not (root / a).exists()]
    shown = _shown(report, root)
    for g in entry["gates"]:
        if f"{g} missing" in why:
            continue                   # said once: the artifact is its own verdict file
        try:
            verdict = json.loads((root / g).read_text()).get("pass")
        except (OSError, ValueError, AttributeError):
            why.append(f"{g}: no readable verdict")
            continue
        if verdict is not True:
            why.append(f"{g}: does not pass")
    for t in entry["tests"]:
        if tests is None:
            why.append(f"{t}: no test report ({shown})")
            continue
        rx = pattern_re(t)
        hits = {n: o for n, o in tests.items() if rx.fullmatch(n)}
        if not hits:
            why.append(f"{t}: no such test in {shown}")
        else:
            bad = sorted(f"{n} {o}" for n, o in hits.items() if o != "passed")
            if bad:
                why.append(f"{t}: " + ", ".join(bad[:3]) + (f" (+{len(bad) - 3} more)" if len(bad) > 3 else ""))
    return why


def _shown(path: Path, root: Path) -> str:
    """A path as the list prints it: relative to the tree where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def unbuilt(form: str, root: Path = ROOT, report: Path = JUNIT, path: Path = DELIVERABLES,
            riv: dict | None = None) -> list[dict]:
    """Every entry not yet built, in file order, each with its reasons (`why`)."""
    riv = riv or rivals.load()
    entries = expand(load(path), form, riv["delivered"])
    tests = read_junit(report) if Path(report).is_file() else None
    out = []
    for e in entries:
        why = status(e, root, tests, report)
        if why:
            out.append({**e, "why": why})
    return out
