"""Poly-resistor tables: R against drawn length, per model and corner-temperature.

    python -m zaslimlna.res_table --corner tt --form full --outdir params/devices \
        --stamp build/devices/full/tables/res.tt.json

One ngspice start per model section (benches/res_table.spice.j2); the temperatures loop
inside. Writes <model short name>_<corner><temp>.csv (l_um, r_ohm), read by
zaslimlna.devices.resistance.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import kit, ngspice, spec as speclib
from . import device_bench as db
from .errors import FlowError

COLUMNS = ("l_um", "r_ohm")


def table_name(model: str, corner: str, temp_c: int) -> str:
    return f"{model.split('__')[-1]}_{db.pair_tag(corner, temp_c)}.csv"


def run(corner: str, form: str, outdir: Path, stamp: Path, rundir: Path | None = None) -> list[Path]:
    s = db.settings()
    spec = speclib.load()
    r = s["resistors"]
    temps = db.temps(spec, form, corner)
    rundir = rundir or db.rundir(f"res-{form}-{corner}")
    p = dict(models=r["models"], lengths=r["lengths_um"], v_bias=r["v_bias"], corner=corner,
             temps=temps, model_lib=str(kit.model_lib()), rundir=".")
    db.run_deck(r["template"], p, rundir, keep=stamp.with_suffix(".spice"))
    written = []
    outdir.mkdir(parents=True, exist_ok=True)
    for mi, model in enumerate(r["models"]):
        for t in temps:
            row = ngspice.read_table(rundir / f"res_{mi}_{t}.txt")
            ohms = [float(row[f"r{k}"][0]) for k in range(len(r["lengths_um"]))]
            if not all(np.isfinite(ohms)) or min(ohms) <= 0:
                raise FlowError(f"{rundir}/res_{mi}_{t}.txt: resistance not finite and positive")
            path = outdir / table_name(model, corner, t)
            head = (f"# model={model} corner={corner} temp_c={t} v_bias={r['v_bias']}\n"
                    "# made by `make devices` (zaslimlna/res_table.py, benches/res_table.spice.j2)\n")
            body = "\n".join(f"{l:g},{o:.6g}" for l, o in zip(r["lengths_um"], ohms))
            tmp = path.with_suffix(".tmp")
            tmp.write_text(head + ",".join(COLUMNS) + "\n" + body + "\n")
            tmp.replace(path)
            written.append(path)
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.write_text(json.dumps({"corner": corner, "form": form,
                                 "tables": [str(w) for w in written]}, indent=1))
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--form", required=True, choices=speclib.FORMS)
    ap.add_argument("--outdir", required=True, type=Path)
    ap.add_argument("--stamp", required=True, type=Path)
    a = ap.parse_args(argv)
    try:
        written = run(a.corner, a.form, a.outdir, a.stamp)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"resistors {a.corner}: {len(written)} tables in {a.outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
