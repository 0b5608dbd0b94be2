"""gm/Id tables of the kit's devices versus |Vgs|, one CSV per device, length and corner-temperature.

    python -m zaslimlna.device_table --device nfet_01v8_lvt --corner tt --form full \
        --outdir params/devices --stamp build/devices/full/tables/nfet_01v8_lvt.tt.json

One ngspice start per device and model section (benches/device_table.spice.j2): the lengths and
temperatures loop inside it. Columns: Vgs (Vsg of a pfet), |Id|/W, gm/Id, gm/gds, fT = gm/(2 pi Cgg), |Vdsat|,
at |Vds| = VDD/2 on the reference device of benches/devices.yaml. """
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import ngspice, spec as speclib
from . import device_bench as db
from .errors import FlowError

COLUMNS = ("vgs_v", "id_per_w_a_um", "gm_id_s_a", "gm_gds", "ft_hz", "vdsat_v")
META = ("device", "model", "l_um", "w_um", "nf", "corner", "temp_c", "vds_v")


def table_name(device: str, l_um: float, corner: str, temp_c: int) -> str:
    return f"{device}_{db.length_tag(l_um)}_{db.pair_tag(corner, temp_c)}.csv"


def to_text(meta: dict, rows: np.ndarray) -> str:
    head = " ".join(f"{k}={meta[k]}" for k in META)
    lines = [f"# {head}",
             "# made by `make devices` (zaslimlna/device_table.py, benches/device_table.spice.j2); "
             "vgs_v is Vsg for a pfet, Id/W in A per um of total width",
             ",".join(COLUMNS)]
    lines += [",".join(f"{v:.6g}" for v in r) for r in rows]
    return "\n".join(lines) + "\n"


def rows_from(sweep: dict, w_um: float, pol: int) -> np.ndarray:
    vgs = pol * sweep["v-sweep"]          # Vgs of an nfet, Vsg of a pfet (negative: off side)
    gm, idd = np.abs(sweep["gm"]), np.abs(sweep["id"])
    gds, cgg = np.abs(sweep["gds"]), np.abs(sweep["cgg"])
    return np.column_stack([vgs, idd / w_um, gm / idd, gm / gds, gm / (2 * math.pi * cgg),
                            np.abs(sweep["vdsat"])])


def run(name: str, corner: str, form: str, outdir: Path, stamp: Path,
        rundir: Path | None = None) -> list[Path]:
    s = db.settings()
    spec = speclib.load()
    temps = db.temps(spec, form, corner)
    rundir = rundir or db.rundir(f"devices-{form}-{name}-{corner}")
    p = {**db.common(s, spec, name, corner, temps), "vgs_step": s["table"]["vgs_step_v"]}
    db.run_deck(s["table"]["template"], p, rundir, keep=stamp.with_suffix(".spice"))
    written = []
    outdir.mkdir(parents=True, exist_ok=True)
    for i, l_um in enumerate(s["lengths_um"]):
        for t in temps:
            sweep = ngspice.read_table(rundir / f"table_{i}_{t}.txt")
            meta = dict(device=name, model=p["model"], l_um=l_um, w_um=p["w"], nf=p["nf"],
                        corner=corner, temp_c=t, vds_v=p["vds"])
            rows = rows_from(sweep, p["w"], p["pol"])
            if not np.all(np.isfinite(rows)):
                raise FlowError(f"{rundir}/table_{i}_{t}.txt: NaN/inf in the {name} table")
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
