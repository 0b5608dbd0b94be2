"""Histograms of the mismatch-only Monte Carlo (gain and NF, schematic and RC view overlaid).

    python -m zaslimlna.mc_plot CELL FORM OUT.svg

Reads build/<cell>/mc-<form>/{pre,post}/<section>_<temp>.json (the `mc.mismatch` run of
benches/lna_benches.yaml) and writes a small SVG that is byte-identical from run to run (no date,
a fixed hash salt for its ids): the full form's goes to reports/<cell>/mc_hist.svg, the short
form's to build/<cell>/mc_hist-short.svg (`out_path`).
"""
import sys
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, mc, spec as speclib
from .errors import FlowError

FIGS = ("gain_db", "nf_db")
VIEW_NAMES = {"pre": "pre", "post": "post RC"}
STYLE = {"pre": {"color": "tab:blue"}, "post": {"color": "tab:red"}}
SIZE_IN = (7.5, 3.2)
BINS_PER_SIGMA = 2


def out_path(cell: str, form: str, build: Path = BUILD) -> Path:
    """Where the Makefile writes the histogram: the full form's is committed, CI's in build/."""
    if form == "full":
        return ROOT / "reports" / cell / "mc_hist.svg"
    return build / cell / f"mc_hist-{form}.svg"


def mismatch_key() -> str:
    mis = mc.settings()["mismatch"]
    return mc.key(mis["section"], int(mis["temp"]))


def load(cell: str, form: str, build: Path = BUILD) -> dict:
    """{view: samples} of the mismatch-only run; a missing or partial run is an error."""
    k = mismatch_key()
    n = int(mc.settings()["runs"][form])
    out = {}
    for view in mc.VIEWS:
        path = build / cell / f"mc-{form}" / view / f"{k}.json"
        if not path.is_file():
            raise FlowError(f"{path}: the Monte Carlo run is missing; run `python -m "
                            f"zaslimlna.mc run ... --view {view} --key {k} --form {form}`")
        s = mc.read_samples(path, FIGS)       # unreadable, a row lacking, a sample not a number
        for fig in FIGS:
            v = np.asarray([np.nan if x is None else x for x in s[fig]], float)
            if v.size != n or not np.isfinite(v).all():
                raise FlowError(f"{path}: {fig} has {v.size} samples (the {form} form runs {n}) "
                                "or a NaN sample")
        out[view] = s
    return out


def plot(cell: str, form: str, out: Path, build: Path = BUILD) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = speclib.load()
    m = mc.settings()
    rows = {r["id"]: r for r in spec["rows"]}
    data = load(cell, form, build)
    k = mismatch_key()
    # a fixed salt: the SVG's clip-path ids are hashes, salted by default with a random value
    with matplotlib.rc_context({"svg.hashsalt": "zaslimlna-mc", "svg.fonttype": "path",
                                "font.size": 8}):
        fig, axes = plt.subplots(1, len(FIGS), figsize=SIZE_IN)
        for ax, fid in zip(axes, FIGS):
            row = rows[fid]
            gates = {v: mc.gate(data[v][fid], row, len(data[v][fid]), m["sigmas"])
                     for v in mc.VIEWS}
            # one bin width for both views (half the smaller sigma), over both and their edges
            width = min(g["sigma"] for g in gates.values()) / BINS_PER_SIGMA
            lo = min(min(g["min"], g["edge"]) for g in gates.values())
            hi = max(max(g["max"], g["edge"]) for g in gates.values())
            edges = lo + width * np.arange(int(np.ceil((hi - lo) / width)) + 2) - width / 2
            for view in mc.VIEWS:
                g = gates[view]
                ax.hist(data[view][fid], bins=edges, histtype="step", linewidth=1.2,
                        **STYLE[view], label=f"{VIEW_NAMES[view]}: {g['mean']:.2f} +/- "
                                             f"{g['sigma']:.3f}")
                # the side the gate holds (mean -/+ k sigma); the limit itself is in the title
                ax.axvline(g["edge"], ymax=0.72, linestyle="--", linewidth=0.8, **STYLE[view],
                           label=f"{g['side']} = {g['edge']:.2f}")
            lim = speclib.limit(row)
            sign = ">=" if row["dir"] == "min" else "<="
            ax.set_title(f"{fid}: limit {sign} {lim:g} {row['unit']}")
            ax.set_xlabel(f"{fid} ({row['unit']})")
            ax.set_ylabel("samples")
            ax.yaxis.get_major_locator().set_params(integer=True)
            ax.legend(loc="upper center", frameon=False, fontsize=6.5, ncol=2, columnspacing=1.0,
                      handlelength=1.5)
            ax.set_ylim(top=ax.get_ylim()[1] * 1.45)     # room for the legend
        n = len(data["pre"][FIGS[0]])
        fig.suptitle(f"{cell}: Monte Carlo {k} ({form} form, {n} samples per view)")
        fig.tight_layout()
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_suffix(".tmp.svg")
        fig.savefig(tmp, format="svg", metadata={"Date": None})
        plt.close(fig)
    tmp.replace(out)
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[1] not in speclib.FORMS:
        print("usage: python -m zaslimlna.mc_plot CELL FORM OUT.svg  (FORM: "
              f"{' or '.join(speclib.FORMS)})", file=sys.stderr)
        return 2
    try:
        out = plot(argv[0], argv[1], Path(argv[2]))
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
