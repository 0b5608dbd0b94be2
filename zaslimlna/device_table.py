"""gm/Id tables of the kit's devices versus |Vgs|, one CSV per device, length and corner-temperature.

    python -m zaslimlna.device_table --device nfet_01v8_lvt --corner tt --form full \
        --outdir params/devices --stamp build/devices/full/tables/nfet_01v8_lvt.tt.json

One ngspice start per device and model section (benches/device_table.spice.j2): the lengths and
temperatures loop inside it, and at every point of the gate sweep an .ac reads the gate capacitance.
At |Vds| = VDD/2 on the reference device of benches/devices.yaml, one row a gate voltage:
  vgs_v          Vgs (Vsg of a pfet), V
  id_per_w_a_um  |Id|/W, A per um of total width
  gm_id_s_a      gm/Id, S/A
  gm_gds         gm/gds
  ft_hz          fT = gm/(2 pi Cgg), Cgg the .ac's (cgg_ac_f_um)
  vdsat_v        |Vdsat|, V
  cgg_ac_f_um    Cgg = Im(Y11)/omega per um of width: an .ac at f_cgg_hz (benches/devices.yaml) with
                 the gate driven and drain, source and body at AC ground, the same DC bias. The
                 kit's small-signal gate capacitance, overlaps included
  cgg_op_f_um    BSIM4's operating-point cgg per um: the intrinsic part only (the overlaps left out)
  cgov_f_um      the overlaps of the same operating point per um: BSIM4's cgso + cgdo + cgbo (bias
                 dependent, capMod 2), the op route's missing part
`gate_cap_mismatches` holds the two routes to each other (cgg_ac = cgg_op + cgov) and fT to the
.ac's Cgg. """
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import ngspice, spec as speclib
from . import device_bench as db
from .compare import within_rel
from .errors import FlowError

COLUMNS = ("vgs_v", "id_per_w_a_um", "gm_id_s_a", "gm_gds", "ft_hz", "vdsat_v", "cgg_ac_f_um",
           "cgg_op_f_um", "cgov_f_um")
META = ("device", "model", "l_um", "w_um", "nf", "corner", "temp_c", "vds_v")


def table_name(device: str, l_um: float, corner: str, temp_c: int) -> str:
    return f"{device}_{db.length_tag(l_um)}_{db.pair_tag(corner, temp_c)}.csv"


def to_text(meta: dict, rows: np.ndarray) -> str:
    head = " ".join(f"{k}={meta[k]}" for k in META)
    lines = [f"# {head}",
             "# made by `make devices` (zaslimlna/device_table.py, benches/device_table.spice.j2); "
             "vgs_v is Vsg for a pfet, Id/W and the capacitances per um of total width",
             ",".join(COLUMNS)]
    lines += [",".join(f"{v:.6g}" for v in r) for r in rows]
    return "\n".join(lines) + "\n"


def read_appended(path: Path) -> dict[str, np.ndarray]:
    """A wrdata table appended a row at a time (`set appendwrite`): each row repeats the header."""
    if not path.is_file():
        raise FlowError(f"{path}: ngspice wrote no such table (did the .ac loop run?)")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    names = lines[0]
    rows = [ln for ln in lines if ln != names]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise FlowError(f"{path}: rows that are not numbers, or not {len(names)} columns") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise FlowError(f"{path}: {len(names)} names but rows of another length")
    return {n: data[:, i] for i, n in enumerate(names)}


def rows_from(sweep: dict, ac: dict, i: int, w_um: float, pol: int, where: str = "") -> np.ndarray:
    """The table's rows from the DC sweep's operating points and the .ac loop's Cgg of length i
    (the .ac at the sweep's points, in its order: held here, so a shifted row cannot pass)."""
    vg = sweep["v-sweep"]
    if len(ac["vg"]) != len(vg) or not np.allclose(ac["vg"], vg, rtol=0, atol=1e-6):
        raise FlowError(f"{where}: the .ac loop's gate voltages ({len(ac['vg'])}) are not the "
                        f"DC sweep's ({len(vg)})")
    vgs = pol * vg                        # Vgs of an nfet, Vsg of a pfet (negative: off side)
    gm, idd = np.abs(sweep["gm"]), np.abs(sweep["id"])
    gds = np.abs(sweep["gds"])
    cgg_ac = ac[f"cgg_ac{i}"]
    if np.any(cgg_ac <= 0):
        raise FlowError(f"{where}: Im(Y11) of the gate is not capacitive at every point")
    return np.column_stack([vgs, idd / w_um, gm / idd, gm / gds, gm / (2 * math.pi * cgg_ac),
                            np.abs(sweep["vdsat"]), cgg_ac / w_um, np.abs(sweep["cgg"]) / w_um,
                            np.abs(sweep["cgov"]) / w_um])


def gate_cap_mismatches(t: dict, rel: float) -> list[str]:
    """A table's gate capacitance held two ways, one sentence a miss (naming the file):
    the .ac's Cgg against the op's cgg plus its overlaps, and the Cgg the fT stands for,
    gm/(2 pi fT) per um, against the same sum, within rel at every row. A table whose fT
    came from the op's cgg alone misses by the overlaps (a quarter of Cgg on the nfet)."""
    where = t.get("path", "table")
    need = ("vgs_v", "gm_id_s_a", "id_per_w_a_um", "ft_hz", "cgg_ac_f_um", "cgg_op_f_um",
            "cgov_f_um")
    absent = [c for c in need if c not in t]
    if absent:
        return [f"{where}: column(s) {absent} missing: no gate capacitance to hold"]
    both = np.asarray(t["cgg_op_f_um"], float) + np.asarray(t["cgov_f_um"], float)
    of_ft = (np.asarray(t["gm_id_s_a"], float) * np.asarray(t["id_per_w_a_um"], float)
             / (2 * math.pi * np.asarray(t["ft_hz"], float)))
    bad = []
    for what, c in (("cgg_ac_f_um", np.asarray(t["cgg_ac_f_um"], float)),
                    ("gm/(2 pi ft_hz)", of_ft)):
        if within_rel(c, both, rel):
            continue
        dev = np.abs(c - both) / np.maximum(np.abs(both), 1e-300)
        k = int(np.nanargmax(np.where(np.isfinite(dev), dev, np.inf)))
        bad.append(f"{where}: {what} {c[k]:.4g} F/um at vgs_v = {t['vgs_v'][k]:g} against "
                   f"cgg_op_f_um + cgov_f_um {both[k]:.4g} (over {rel:.0%})")
    return bad


def sweep_points(lo: float, hi: float, step: float, pol: int) -> list[str]:
    """The DC sweep's gate voltages as the .ac loop sets them (ngspice's dc steps lo + k step)."""
    n = int(round((hi - lo) / step)) + 1
    return [f"{pol * (lo + k * step):.6g}" for k in range(n)]


def run(name: str, corner: str, form: str, outdir: Path, stamp: Path,
        rundir: Path | None = None) -> list[Path]:
    s = db.settings()
    spec = speclib.load()
    temps = db.temps(spec, form, corner)
    rundir = rundir or db.rundir(f"devices-{form}-{name}-{corner}")
    tb = s["table"]
    p = {**db.common(s, spec, name, corner, temps), "vgs_step": tb["vgs_step_v"],
         "f_cgg": tb["f_cgg_hz"]}
    p["vgs_points"] = sweep_points(p["vgs_lo"], p["vgs_hi"], p["vgs_step"], p["pol"])
    # the .ac rows are appended: a table of an earlier run must not be appended to
    for old in rundir.glob("ac_*.txt"):
        old.unlink()
    db.run_deck(tb["template"], p, rundir, keep=stamp.with_suffix(".spice"))
    written = []
    outdir.mkdir(parents=True, exist_ok=True)
    ac = {t: read_appended(rundir / f"ac_{t}.txt") for t in temps}
    for i, l_um in enumerate(s["lengths_um"]):
        for t in temps:
            src = rundir / f"table_{i}_{t}.txt"
            sweep = ngspice.read_table(src)
            meta = dict(device=name, model=p["model"], l_um=l_um, w_um=p["w"], nf=p["nf"],
                        corner=corner, temp_c=t, vds_v=p["vds"])
            rows = rows_from(sweep, ac[t], i, p["w"], p["pol"], str(src))
            if not np.all(np.isfinite(rows)):
                raise FlowError(f"{src}: NaN/inf in the {name} table")
            bad = gate_cap_mismatches({"path": src, **dict(zip(COLUMNS, rows.T))},
                                      s["gates"]["gate_cap_rel"])
            if bad:
                raise FlowError("; ".join(bad))
            path = outdir / table_name(name, l_um, corner, t)
            tmp = path.with_suffix(".tmp")
            tmp.write_text(to_text(meta, rows))
            tmp.replace(path)
            written.append(path)
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.write_text(json.dumps({"device": name, "corner": corner, "form": form,
                                 "tables": [str(w) for w in written]}, indent=1))
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--device", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--form", required=True, choices=speclib.FORMS)
    ap.add_argument("--outdir", required=True, type=Path)
    ap.add_argument("--stamp", required=True, type=Path, help="the list of tables written (JSON)")
    a = ap.parse_args(argv)
    try:
        written = run(a.device, a.corner, a.form, a.outdir, a.stamp)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"{a.device} {a.corner}: {len(written)} tables in {a.outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
