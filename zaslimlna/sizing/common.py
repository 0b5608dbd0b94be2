"""What every rival's sizing module shares: hand-tuned fields, the params/record writers, the CLI.

A rival's module zaslimlna/sizing/<cell>.py (lna_fb, lna_cs, lna_cg) provides:
  CELL, TARGETS (params/sizing/<cell>.yaml), HEADER (the comment atop params/<cell>.yaml),
  load_targets(path) -> dict          the design choices, each with its reason
  design(spec=None, targets=None, where=devices.PARAMS, gamma_path=None, targets_path=TARGETS)
                                      the hand design from the spec, the tables and the fitted gamma
  params_from(design) -> dict         params/<cell>.yaml (cell, pins, devices; W total, um)
  record(design) -> dict              build/<cell>/sizing.json: JSON-able, with at least
                                      `claimed_current_ma` [lo, hi] (the hand current model's range
                                      over every corner-temperature, widened by its stated accuracy),
                                      `worst_nf_db`, per corner-temperature `nf_bound_db`, and
                                      `causes`: {spec row id: why this topology misses it, with the
                                      numbers of the hand analysis (the bound, the limiting
                                      mechanism)} for every binding row it cannot meet; `make check`
                                      prints these beside a rival's misses (its findings) and fails
                                      on a miss no cause explains
  summary(design) -> str              one line for the terminal
  op_deck(params) -> dict             the operating-point probe the bound test renders into
                                      tests/cases/rival_op.spice.j2: {"lines": extra netlist
                                      lines, "vectors": {name: ngspice expression}} (device
                                      names under XDUT as in the netlist template)
  bound_factor(op, corner, temp, params, spec) -> float
                                      the low-frequency noise-factor bound (linear) of RF
                                      Integrated Circuits: Notes, Unit 3, section 2.2 at a
                                      simulated operating point `op` ({name: value} of the
                                      vectors), with the corner's fitted gamma at the device's gm/Id
and calls common.main(sys.modules[__name__]) as its CLI:
    python -m zaslimlna.sizing.<cell> [--check | --record FILE]   (make sizing CELL=<cell>)
"""
import argparse
import copy
import json
import math
import sys
from pathlib import Path

import yaml

from .. import ROOT, cellparams, spec as speclib
from ..errors import FlowError


# the kit devices the rivals are made of (the specification's): table names and the subcircuits they stand for
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
MODEL = {NFET: "sky130_fd_pr__nfet_01v8_lvt", PFET: "sky130_fd_pr__pfet_01v8_lvt"}
MIM = "sky130_fd_pr__cap_mim_m3_1"


def params_path(cell: str) -> Path:
    return ROOT / "params" / f"{cell}.yaml"


def fingers(w_um: float, finger: float, multiple: int = 2) -> int:
    """Finger count nearest to w/finger, a multiple of `multiple` (the MOS generator wants an
    even count per row: 2 for one row, 4 for two)."""
    return max(multiple, multiple * round(w_um / finger / multiple))


def span(s):
    """[start, stop, step] of a design-choice search, as np.arange arguments (stop included)."""
    start, stop, step = s
    return start, stop + step / 2, step


def need_keys(t: dict, need, path: Path) -> dict:
    if not isinstance(t, dict):
        raise FlowError(f"{path}: not a mapping of design choices")
    missing = [k for k in need if k not in t]
    if missing:
        raise FlowError(f"{path}: lacks {missing}")
    return t


def with_hand_tuned(generated: dict, committed: dict | None, path: Path) -> dict:
    """The generated params with the committed file's hand-tuned fields put back."""
    out = copy.deepcopy(generated)
    tuned = (committed or {}).get("hand_tuned") or {}
    for key, entry in tuned.items():
        if not isinstance(entry, dict) or "reason" not in entry or not entry["reason"]:
            raise FlowError(f"{path}: hand_tuned {key}: needs a written `reason`")
        node = out
        parts = key.split(".")
        for p in parts[:-1]:
            if p not in node:
                raise FlowError(f"{path}: hand_tuned {key}: no such field")
            node = node[p]
        node[parts[-1]] = _get(committed, parts, path)
    if tuned:
        out["hand_tuned"] = tuned
    return out


def _get(data: dict, parts: list[str], path: Path):
    node = data
    for p in parts:
        if not isinstance(node, dict) or p not in node:
            raise FlowError(f"{path}: hand_tuned {'.'.join(parts)}: no such field in the committed params")
        node = node[p]
    return node


def differences(generated: dict, committed: dict, path: Path) -> list[str]:
    """Fields where the committed params differ from the generated ones, hand-tuned ones aside."""
    want = with_hand_tuned(generated, committed, path)
    bad = []

    def walk(a, b, where):
        if isinstance(a, dict) and isinstance(b, dict):
            for k in sorted(set(a) | set(b)):
                walk(a.get(k), b.get(k), f"{where}.{k}" if where else k)
        elif a != b and not (isinstance(a, float) and isinstance(b, (int, float))
                             and math.isclose(a, b, rel_tol=1e-9)):
            bad.append(f"{where}: code writes {a!r}, committed {b!r}")
    walk(want, committed, "")
    return bad


def inside_claim(i_ma: float, claim: list[float]) -> bool:
    """The comparison the current-range test uses (and its just-outside cases)."""
    return claim[0] <= i_ma <= claim[1]


def claim(currents_ma: list[float], tol: float) -> list[float]:
    """The claimed current range: the hand model's extremes widened by its stated accuracy."""
    return [min(currents_ma) * (1 - tol), max(currents_ma) * (1 + tol)]


def main(mod, argv=None) -> int:
    """The CLI of a rival's sizing module `mod` (see the module docstring)."""
    cell = mod.CELL
    ap = argparse.ArgumentParser(description=(mod.__doc__ or cell).splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare with the committed params")
    ap.add_argument("--record", type=Path, help="write only the design record (JSON) here")
    a = ap.parse_args(argv)
    path = params_path(cell)
    try:
        spec = speclib.load()
        d = mod.design(spec)
        gen = mod.params_from(d)
        committed = cellparams.load(cell) if path.is_file() else None
        if a.record:
            # the params the code writes go with the record: the sizing test holds the
            # committed params/<cell>.yaml to them without sizing again
            a.record.parent.mkdir(parents=True, exist_ok=True)
            a.record.write_text(json.dumps({**mod.record(d), "params": gen}, indent=1))
            return 0
        if a.check:
            bad = differences(gen, committed or {}, path)
            for b in bad:
                print(f"sizing: {b}", file=sys.stderr)
            return 1 if bad else 0
        out = with_hand_tuned(gen, committed, path)
        path.write_text(mod.HEADER + yaml.safe_dump(out, sort_keys=False))
        rec = ROOT / "build" / cell / "sizing.json"
        rec.parent.mkdir(parents=True, exist_ok=True)
        rec.write_text(json.dumps(mod.record(d), indent=1))
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(mod.summary(d))
    return 0
