"""Write the short sign-off report of a cell from the flow's JSON files.

    python -m zaslimlna.signoff_report CELL FORM OUT.md

Every input is read strictly (zaslimlna/report_inputs.py): a missing file, key or figure is a
FlowError naming the file and what is missing. What the form does not run (a bench at a
corner-temperature, the C-only view, the skewed sections) is said where it would stand.
"""
import inspect
import os
import sys
from pathlib import Path

from . import BUILD, ROOT, mc, mc_plot, skewed, spec as speclib
from .errors import FlowError
from .report_inputs import read_json
from .signoff import gate_res, mim_plates, rc_network
from .signoff.squares import agrees as squares_agree
from .report_data import made_at

FIGS = ("idd_ma", "gain_db", "s11_db", "nf_db", "iip3_dbm", "f3db_hi_ghz", "psrr_db", "rev_iso_db",
        "p1db_dbm")


def _read(path: Path):
    return read_json(path, "sign-off result")


def _default(func, name: str) -> float:
    """A gate's tolerance where the sign-off code holds it: its function's default."""
    return inspect.signature(func).parameters[name].default


def _pct(tol: float) -> str:
    return f"{100 * tol:.0f}%"


def band_text(spec: dict) -> str:
    """The band the benches fold every figure over (spec/lna.yaml conditions.band_hz)."""
    lo, hi = spec["conditions"]["band_hz"][0], spec["conditions"]["band_hz"][-1]
    return f"{lo / 1e9:g}-{hi / 1e9:g} GHz"


VIEW_NAMES = {"pre": "pre", "post_c": "post C-only", "post": "post RC"}
# the forms that run the C-only view's benches (the Makefile's SIGNOFF_IN: a diagnostic beside
# the RC view, run in the full form only)
C_ONLY_FORMS = ("full",)


def form_views(form: str) -> tuple[str, ...]:
    """The views whose benches the form runs, in the table's order."""
    return tuple(v for v in VIEW_NAMES if v != "post_c" or form in C_ONLY_FORMS)


def plate_section(cell: str, styles: list[str], build: Path = BUILD) -> list[str]:
    """The MiM plate correction per style and net pair, by its two routes (mim_plates.py)."""
    out = ["", "MiM plate correction (signoff/mim_plates.py, signoff/stacked_tech.py): the views are "
           "extracted with capm in its place in Magic's planeorder, so the met4-over-met3 plate "
           "capacitance between a MiM's own plates is not added on top of the MiM. What that takes "
           "away, per net pair: Magic with the kit's tech file minus the flow's C-only view, against "
           "the met4-over-capm area times the tech file's met4-met3 plate capacitance (gate: within "
           f"{_pct(mim_plates.TOLERANCE)}).", "",
           "| style | plates (nets) | met4 over capm (um2) | plate C (aF/um2) | Magic route (pF) | "
           "geometry route (pF) | difference |", "|---|---|---|---|---|---|---|"]
    for st in styles:
        pl = _read(build / cell / "ext" / st / f"{cell}.plates.json")
        for k, v in pl["pairs"].items():
            out.append(f"| {st} | {k} | {v['area_um2']:.1f} | {pl['plate_f_per_um2'] * 1e18:.2f} | "
                       f"{v['magic_f'] * 1e12:.4f} | {v['geometry_f'] * 1e12:.4f} | "
                       f"{100 * v['rel']:.2f}% |")
    return out


def gate_res_section(cell: str, build: Path = BUILD) -> list[str]:
    """The input devices' gate paths by the two routes of signoff/gate_res.py, per style."""
    g = _read(build / cell / "gate_res.json")
    out = ["", "Gate paths of the input devices (signoff/gate_res.py): from the gate terminals of the "
           "N fingers (1/N A into each, their mean voltage: the noise-equivalent series resistance) "
           "to the MiM top plate on the gate net. RC view: Magic's network, with the half-finger "
           "lump Magic hangs each gate terminal on (rs W/(2L)) replaced by the distributed "
           f"in-channel part rs W/(k L N) (k = {gate_res.ENDS_FACTOR[1]:g} for fingers contacted at one "
           f"end, {gate_res.ENDS_FACTOR[2]:g} at both). "
           "Squares: the drawn "
           "poly (the channel poly fed uniformly), licon, li, metals and cuts solved on the GDS "
           "(signoff/gate_squares.py). Gate: the routes within "
           f"{100 * g['tolerance']:.0f}% of each other "
           f"({'pass' if g.flag('routes_agree') else 'FAIL'}), and both at most the sizing's budget "
           f"per gate path ({'pass' if g.flag('within_budget') else 'FAIL'}).", "",
           "| style | device (gate -> plate) | fingers, ends | RC network (ohm) | in-channel (ohm) | "
           "RC view (ohm) | squares (ohm) | difference | budget (ohm) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for dev, d in g["devices"].items():
        for st, r in sorted(d["styles"].items()):
            a = r["rc_view"]
            out.append(f"| {st} | {dev} ({d['net']} -> {d['cap']}) | {a.num('fingers')}, {a.num('ends')} | "
                       f"{a['network_ohm']:.2f} | {a['in_channel_ohm']:.2f} | {a['ohm']:.2f} | "
                       f"{r['squares']['ohm']:.2f} | {100 * r['diff']:+.1f}%"
                       f"{'' if r.flag('pass') else ' FAIL'} | {r['budget_ohm']:.2f}"
                       f"{'' if r.flag('within_budget') else ' OVER'} |")
    for dev, d in g["devices"].items():
        st = "nom" if "nom" in d["styles"] else sorted(d["styles"])[0]
        parts = sorted(d["styles"][st]["squares"]["ohm_by_layer"].items(), key=lambda kv: -kv[1])
        out += ["", f"Where {dev}'s squares count sits ({st}, ohm): "
                + ", ".join(f"{k} {v:.2f}" for k, v in parts if v >= 0.005) + "."]
    return out


def sensitivity_section(cell: str, build: Path = BUILD) -> list[str]:
    """NF per ohm in each gate path and per 0.1 pF at IN (zaslimlna/sensitivity.py)."""
    s = _read(build / cell / "sensitivity.json")
    out = ["", "## NF sensitivity to gate resistance and input capacitance", "",
           f"On the RC view at {s['corner'].upper()} {s['temp_c']:+d} C ({s['rc_style']}), the "
           f"small-signal bench on copies (zaslimlna/sensitivity.py): {s['delta_ohm']:g} ohm in "
           "series between each gate path's MiM top plate and the rest of its net, "
           f"{s['delta_f'] * 1e12:g} pF from IN to ground; unchanged, the worst NF over the band "
           f"is {s['base']['nf_db']:.3f} dB. Second route: .ac transfers only, the "
           "amplifier's output noise held, the signal's transfer lowered and the added resistor's "
           f"own 4kTR (within a factor {s['factor']:g}).", "",
           "| added | worst NF (dB) | change | per unit | second route | of it, the resistor's own noise |",
           "|---|---|---|---|---|---|"]
    for g, x in s["gates"].items():
        out.append(f"| {s['delta_ohm']:g} ohm in {g} ({x['device']}, at {x['cap']}'s plate) | "
                   f"{x['nf_db']:.3f} | {x['dnf_db']:+.3f} dB | {x['db_per_ohm']:.4f} dB/ohm | "
                   f"{x['predicted_db_per_ohm']:.4f} dB/ohm | {x['own_noise_db_per_ohm']:.4f} dB/ohm |")
    c = s["in_cap"]
    # the second route and the own-noise share are the added resistors': a capacitor has neither
    out.append(f"| {s['delta_f'] * 1e12:g} pF IN to ground | {c['nf_db']:.3f} | {c['dnf_db']:+.3f} dB | "
               f"{c['db_per_0p1pf']:.4f} dB per 0.1 pF | not made (the route is the added "
               "resistors') | none (a capacitor adds no noise) |")
    return out + [""]


def device_rows(devs) -> list[str]:
    """Extracted against schematic count per device type; a type on one side only says why, from
    the file's own lists (extra_types, missing_types; R and C: the extraction's parasitics)."""
    ext, sch = devs["extracted_devices"], devs["schematic_devices"]
    extra, lost = set(devs["extra_types"]), set(devs["missing_types"])
    out = []
    for k in [*ext, *(k for k in sch if k not in ext)]:
        if k in ext:
            got = ext.num(k)
        elif k in lost:
            got = "none (missing_types: the extraction lost it)"
        else:
            raise devs.fail("extracted_devices", f"has no {k}, which schematic_devices has and "
                                                 "missing_types does not list")
        if k in sch:
            want = sch.num(k)
        elif k in ("R", "C"):
            want = "none (the extraction's parasitic elements)"
        elif k in extra:
            want = "none (extra_types: not in the schematic)"
        else:
            raise devs.fail("schematic_devices", f"has no {k}, which extracted_devices has and "
                                                 "extra_types does not list")
        out.append(f"| {k} | {got} | {want} |")
    return out


def figures_section(cell: str, form: str, spec: dict, build: Path = BUILD) -> list[str]:
    """Per binding corner-temperature and view the form runs, the worst figures over the band.
    A figure the form runs there and the bench file lacks is a FlowError; one whose bench the
    form does not run there says so (spec/lna.yaml forms), as does a view it does not run."""
    b = build / cell / f"bench-{form}"
    rows = {r["id"]: r for r in spec["rows"]}
    views = form_views(form)
    pairs = speclib.all_pairs(spec, form)
    ran = {r["bench"]: speclib.corner_list(spec, form, r["bench"]) for k, r in rows.items()
           if k in FIGS}
    not_run = f"not run in the {form} form"
    legend = ""
    partial = {bench: p for bench, p in ran.items() if p != pairs}
    if partial:
        legend += (f" A cell `{not_run}` is a figure whose bench the {form} form does not run at "
                   f"that corner-temperature (spec/lna.yaml forms.{form}: "
                   + "; ".join(f"{bench} at " + ", ".join(f"{k} {t:+d} C" for k, t in p)
                               for bench, p in partial.items()) + ").")
    for v in VIEW_NAMES:
        if v not in views:
            legend += (f" The {VIEW_NAMES[v]} view is not run in the {form} form (the Makefile "
                       "runs its benches in the full form only).")
    out = ["", "## Pre- and post-layout figures", "",
           f"Worst over {band_text(spec)}. post C-only = the benches on Magic's C-only netlist (diagnostic); "
           "post RC = on the RC view above (the view the check holds)." + legend, ""]
    hdr = "| corner | view | " + " | ".join(FIGS) + " |"
    out += [hdr, "|" + "---|" * (len(FIGS) + 2)]
    files = {(v, c): _read(b / v / f"{c}.json") for v in views for c in spec["conditions"]["corners"]}
    for corner, temp in pairs:
        for view in views:
            data = files[(view, corner)]["temps"][str(temp)]
            cells = [f"{data[k]:.2f}" if (corner, temp) in ran[rows[k]["bench"]] else not_run
                     for k in FIGS]
            out.append(f"| {corner} {temp:+d} C | {VIEW_NAMES[view]} | " + " | ".join(cells) + " |")
    return out


def render(cell: str, form: str, build: Path = BUILD, out_path: Path | None = None) -> str:
    """The report's text; `out_path` (where it goes) places the histogram's link."""
    b = build / cell
    spec = speclib.load()
    dm, dk = _read(b / "drc_magic.json"), _read(b / "drc_klayout.json")
    lvs, ring, lay = _read(b / "lvs.json"), _read(b / "ring.json"), _read(b / "layout.json")
    squares = _read(b / "squares.json")
    rc_corners = spec["conditions"]["rc_corners"]
    styles = speclib.rc_styles(spec)
    rc = {st: _read(b / "ext" / st / f"{cell}.rc.json") for st in styles}
    devs = _read(b / "ext" / "nom" / f"{cell}.devices.json")
    out = [f"# {cell}: sign-off report ({form} form)", "",
           f"Made by `make signoff CELL={cell} FORM={form}` at {made_at()}; figures from the JSON files in build/{cell}/.", "",
           "## Layout", "",
           f"- Bounding box {lay['width_um']:.2f} x {lay['height_um']:.2f} um = "
           f"{lay['area_um2']:.0f} um2 = {lay['area_mm2']:.5f} mm2 (guard ring and bypass capacitor included)",
           f"- Magic DRC, full deck: {dm.num('errors')} errors",
           f"- KLayout sky130A_mr.drc (feol, beol, offgrid): {dk.num('errors')} errors",
           f"- Guard ring closed around the input device: {'yes' if ring.flag('pass') else 'NO'}",
           f"- LVS (netgen, extracted vs schematic): {lvs['verdict']}; "
           f"property errors: {'YES' if lvs.flag('property_errors') else 'none'}; "
           f"pins: {'matched' if lvs.flag('pins_ok') else 'NOT matched'}", "",
           "Extracted devices (fingers extract as nf=1 devices; netgen merges them):", "",
           "| device | extracted | schematic |", "|---|---|---|"]
    out += device_rows(devs)
    out += ["", "## Extraction: RC view", "",
            "Post-layout = Magic's RC extraction (extresist, substrate left out) with Magic's own "
            "capacitances put back (rc_restore.py) and quick internal nodes eliminated, exact at DC "
            "(rc_reduce.py). Each model section is simulated with the extraction style "
            "spec/lna.yaml pairs with it: " + ", ".join(f"{c} with {st}" for c, st in rc_corners.items())
            + ".", ""]
    out += ["| style | nodes (Magic -> view) | resistors | capacitors | RC view devices = C-only view's |",
            "|---|---|---|---|---|"]
    for st in styles:
        r = rc[st]["reduction"]
        d = rc[st]["devices"]
        same = "yes" if not d["differences"] else f"NO ({len(d['differences'])} differ)"
        out.append(f"| {st} | {r.num('nodes_in')} -> {r.num('nodes_out')} | {r.num('resistors_in')} -> "
                   f"{r.num('resistors_out')} | {r.num('capacitors_in')} -> {r.num('capacitors_out')} | {same} |")
    out += ["", "Supply paths of the input devices (sources shorted, to the pin): the DC resistance "
            "read from the RC netlist against squares x sheet resistance counted on the layout "
            f"(squares.py, the tech file's values; gate: within {_pct(_default(squares_agree, 'tol'))}).",
            "",
            "| style | path | RC netlist (ohm) | squares (ohm) | difference |", "|---|---|---|---|---|"]
    for st in styles:
        for name, sp in rc[st]["supply_paths"].items():
            sq = squares["styles"][st][sp["port"]]["ohm"]
            out.append(f"| {st} | {name.split(':')[0]} sources -> {sp['port']} | {sp['ohm']:.2f} | "
                       f"{sq:.2f} | {100 * (sp['ohm'] - sq) / sq:+.1f}% |")
    out += plate_section(cell, styles, build)
    out += gate_res_section(cell, build)
    nom = rc.get("nom") or rc[styles[0]]
    nets = sorted(nom["per_net_f"]["c_only"])
    out += ["", f"Capacitance per net ({nom['style']}, fF): the C-only extraction, Magic's RC netlist "
            "as written (coupling moved to ground and partly counted twice, see docs/tool-notes.md), "
            f"and the RC view (gate: within {_pct(_default(rc_network.compare_caps, 'tol'))} of C-only).",
            "",
            "| net | C-only | Magic RC as written | RC view | RC view vs C-only |", "|---|---|---|---|---|"]
    for n in nets:
        c0 = nom["per_net_f"]["c_only"][n]
        raw = nom["per_net_f"]["magic_rc"][n]
        rcv = nom["per_net_f"]["rc"][n]
        out.append(f"| {n} | {c0 * 1e15:.1f} | {raw * 1e15:.1f} | {rcv * 1e15:.1f} | "
                   f"{100 * (rcv - c0) / c0:+.1f}% |")
    out += figures_section(cell, form, spec, build)
    units = {r["id"]: r["unit"] for r in spec["rows"]}
    out += ["", f"Units: {', '.join(units[k] for k in FIGS)}. The check against spec/lna.yaml: "
            f"`make check CELL={cell} FORM={form}`.", ""]
    out += sensitivity_section(cell, build)
    out += mc_section(cell, form, spec, build, out_path)
    out += skewed_section(b / f"bench-{form}", spec, form)
    return "\n".join(out)


def _shown(path: Path) -> str:
    """A path as the report shows it: from the repository's top when it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _num(g: dict, k: str, fmt: str = ".3f") -> str:
    """A gate's statistic; a run the gate fails as short or NaN has none, and says so."""
    return format(g[k], fmt) if k in g else f"none ({g['status']})"


def read_mc_runs(cell: str, form: str, spec: dict, build: Path = BUILD) -> None:
    """Each planned Monte Carlo run the build holds, read strictly before mc.results judges it:
    unreadable, or without `samples` of every row the gate holds as a list of numbers (null: a
    NaN sample, which the gate fails), is a FlowError naming the file. A run not made is named
    by the report and fails `make check`."""
    rows = mc.settings()["rows"]
    for e in mc.plan(cell, form, spec):
        path = build / cell / f"mc-{form}" / e["view"] / f"{e['key']}.json"
        if path.exists():
            samples = read_json(path, f"Monte Carlo run {e['key']} ({e['view']})").obj("samples")
            for rid in rows:
                samples.seq(rid).numbers()


def mc_section(cell: str, form: str, spec: dict, build: Path = BUILD,
               out_path: Path | None = None) -> list[str]:
    """Per view and planned run (mc.plan), per row: the samples' statistics and the row held at
    mean -/+ k sigma on its failing side, judged by mc.gate through mc.results as `make check`
    judges it; a run not made is named; then the mismatch-only run's histogram (mc_plot)."""
    m = mc.settings()
    n, k = int(m["runs"][form]), m["sigmas"]
    entries = mc.plan(cell, form, spec)
    out = ["## Monte Carlo", ""]
    if not entries:
        return out + [f"No Monte Carlo for {cell}: it has no layout (spec/rivals.yaml).", ""]
    read_mc_runs(cell, form, spec, build)
    found, _ = mc.results(cell, form, spec, build)
    gates = {}
    for e, rid, g in found:
        gates.setdefault((e["view"], e["key"]), {})[rid] = g
    sds = mc.seeds(m, form)
    rows = {r["id"]: r for r in spec["rows"]}
    out += [f"Fixed-seed Monte Carlo (zaslimlna/mc.py, benches/bench_mc.spice.j2): {n} samples "
            f"per run in the {form} form, seeds {sds[0]} to {sds[-1]} (benches/lna_benches.yaml "
            "mc), each `setseed`, `mc_source`, then .op/.ac/.noise; every figure the worst over "
            f"{band_text(spec)} of its sample, as the small-signal bench folds it. The kit's `_mm` "
            f"sections draw the mismatch ({m['mismatch']['section']}: mismatch only, process "
            f"typical; {'/'.join(sorted(set(m['process_sections'].values())))}: process plus "
            "mismatch, at the corner-temperature where the committed full form is worst for a "
            f"row). Each row is held at mean -/+ {k:g} sigma (sample sigma) on "
            "its failing side against the limit in force, as `make check` holds it; a NaN sample "
            f"or fewer than {n} samples fails. Worst sample = the failing side's extreme.", ""]
    missing = []
    for view in mc.VIEWS:
        mine = [e for e in entries if e["view"] == view]
        out += [f"### {VIEW_NAMES[view]}", ""]
        for e in mine:
            path = build / cell / f"mc-{form}" / view / f"{e['key']}.json"
            head = f"{e['section']} {e['temp']:+d} C: {e['why']}"
            if (view, e["key"]) not in gates:
                out += [f"{head}. **Not run**: {_shown(path)} is missing.", ""]
                missing.append(_shown(path))
                continue
            out += [f"{head}.", "",
                    "| figure | unit | mean | sigma | min | max | held | limit | verdict | "
                    "worst sample |", "|---|---|---|---|---|---|---|---|---|---|"]
            for rid, g in gates[(view, e["key"])].items():
                row = rows[rid]
                lim = speclib.limit(row)
                lim_text = f"{'>=' if row['dir'] == 'min' else '<='} {lim:g}"
                held = f"{g['side']} = {g['edge']:.3f}" if "edge" in g else f"none ({g['status']})"
                verdict = g["status"] if g["status"] in ("pass", "MISS") else \
                    f"{g['status']} ({g['why']})"
                out.append(f"| {rid} | {row['unit']} | {_num(g, 'mean')} | {_num(g, 'sigma')} | "
                           f"{_num(g, 'min')} | {_num(g, 'max')} | {held} | {lim_text} | "
                           f"{verdict} | {_num(g, 'worst_sample')} |")
            out.append("")
    if missing:
        out += [f"Missing Monte Carlo runs ({len(missing)}), each a failure of `make check "
                f"CELL={cell} FORM={form}`: " + ", ".join(missing) + ".", ""]
    svg = mc_plot.out_path(cell, form, build)
    rel = os.path.relpath(svg, Path(out_path or _report_path(cell, form, build)).resolve().parent)
    what = (f"Gain and NF over the {n} samples of {mc_plot.mismatch_key()}, pre and post RC "
            f"overlaid (dashed: mean -/+ {k:g} sigma, the side held)")
    if svg.is_file():
        out += [f"{what}: ![Monte Carlo histogram]({rel})", ""]
    else:
        out += [f"{what}: not made ({_shown(svg)} is missing: `python -m zaslimlna.mc_plot "
                f"{cell} {form} {_shown(svg)}`).", ""]
    return out


def _report_path(cell: str, form: str, build: Path = BUILD) -> Path:
    """Where the Makefile writes the report (the committed full form, CI's short one)."""
    if form == "full":
        return ROOT / "reports" / cell / "signoff.md"
    return build / cell / f"signoff-{form}.md"


def _at(w, bench_dir: Path, what: str) -> str:
    if w is None:
        raise FlowError(f"{bench_dir}: no finite {what}")
    return f"{w[0]:.2f} ({w[1]})"


def read_skewed(bench_dir: Path, spec: dict, form: str) -> None:
    """Every figure of every skewed section and temperature the form runs, read strictly before
    skewed.table folds them (it passes over a figure that is not there)."""
    for view in skewed.VIEWS:
        for section in speclib.skewed_sections(spec, form):
            data = _read(Path(bench_dir) / view / f"{section}.json")
            for t in speclib.temps(spec, form, "smallsig", section):
                figs = data["temps"][str(t)]
                for row in skewed.figure_rows(spec):
                    figs.num(row["id"])


def skewed_section(bench_dir: Path, spec: dict, form: str) -> list[str]:
    """The skewed sections' table, beside the binding one: per figure, the worst over the
    sections x temperatures for pre and post RC, and the binding corners' worst to compare."""
    sections = speclib.skewed_sections(spec)
    if not sections:
        return []
    head = f"## Skewed sections (informative, gate nothing): {skewed.heading(spec)}"
    names = ", ".join(sections)
    if not speclib.skewed_sections(spec, form):
        return [head, "", f"Not run in the {form} form (spec/lna.yaml forms.{form}.skewed: none); "
                f"`make signoff FORM=full` runs {names} at every temperature.", ""]
    temps = ", ".join(f"{int(t):+d}" for t in spec["conditions"]["temps_c"])
    read_skewed(bench_dir, spec, form)
    res = skewed.table(bench_dir, spec, form)
    styles = ", ".join(f"{k} with {speclib.rc_style(spec, k)}" for k in sections)
    out = [head, "",
           f"The kit's skewed model sections {names} at {temps} C, both benches, pre and post RC "
           f"(extraction style {styles}); which device each slows is read from the model "
           "(spec/lna.yaml skewed_corners, re-measured by tests/test_skew_sections.py). Worst = "
           "the failing side of the figure's row, over the sections x temperatures; the binding "
           "worst is the table above's, over its corners, pre and post RC. These figures gate "
           "nothing: `make check` holds the binding corners only.", "",
           "| figure | unit | limit | binding worst | skewed worst, pre | skewed worst, post RC |",
           "|---|---|---|---|---|---|"]
    for row, bind, views in res["rows"]:
        lim = speclib.limit(row)
        lim_text = "none in the specification" if lim is None else \
            f"{'>=' if row['dir'] == 'min' else '<='} {lim:g}"
        rid = row["id"]
        out.append(f"| {rid} | {row['unit']} | {lim_text} | "
                   f"{_at(bind, bench_dir, f'{rid} at the binding corners')} | "
                   f"{_at(views['pre'], bench_dir, f'{rid} of the skewed sections, pre')} | "
                   f"{_at(views['post'], bench_dir, f'{rid} of the skewed sections, post')} |")
    return out + [""]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m zaslimlna.signoff_report CELL FORM OUT.md", file=sys.stderr)
        return 2
    out = Path(argv[2])
    try:
        text = render(argv[0], argv[1], out_path=out)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
