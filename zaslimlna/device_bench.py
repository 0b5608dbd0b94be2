"""What the single-device benches share: their settings (benches/devices.yaml), the pairs a form
runs (spec/lna.yaml forms.<form>.devices), and rendering and running one deck per device and
model section (the lengths and temperatures loop inside it: the model load costs seconds)."""
import math
import re
import shutil
from pathlib import Path

from . import ROOT, RUNS, kit, ngspice, spec as speclib, yamlio
from .errors import FlowError
from .netlist import render_template

BENCHES = ROOT / "benches"
SETTINGS = BENCHES / "devices.yaml"
SETTING_KEYS = ("devices", "lengths_um", "w_finger_um", "nf", "vgs_lo_v", "vgs_hi_v", "gamma", "table",
                "gates")


def settings(path: Path = SETTINGS) -> dict:
    data = yamlio.load_file(path, "device bench settings")
    missing = [k for k in SETTING_KEYS if not isinstance(data, dict) or k not in data]
    if missing:
        raise FlowError(f"{path}: lacks {missing}")
    return data


def device(s: dict, name: str) -> dict:
    try:
        return s["devices"][name]
    except KeyError:
        raise FlowError(f"{SETTINGS}: no device {name!r} (has {sorted(s['devices'])})") from None


def width_um(s: dict) -> float:
    """Total width of the reference device."""
    return s["w_finger_um"] * s["nf"]


def vds(spec: dict) -> float:
    """|Vds| of every single-device bench: VDD/2, where the inverter LNA biases its drains."""
    return spec["conditions"]["supply_v"] / 2


def length_tag(l_um: float) -> str:
    """0.35 -> 0p35, the kit's way of writing a dimension in a name."""
    return f"{l_um:g}".replace(".", "p")


def pair_tag(corner: str, temp_c: int) -> str:
    return f"{corner}{int(temp_c)}"


def common(s: dict, spec: dict, name: str, corner: str, temps: list[int]) -> dict:
    d = device(s, name)
    return dict(device=name, model=d["model"], pol=d["polarity"], corner=corner, temps=temps,
                model_lib=str(kit.model_lib()), lengths=s["lengths_um"], w=width_um(s),
                nf=s["nf"], vds=vds(spec), vgs_lo=s["vgs_lo_v"], vgs_hi=s["vgs_hi_v"], rundir=".")


def run_deck(template: str, params: dict, rundir: Path, keep: Path) -> Path:
    """Render benches/<template> into rundir and run it (one ngspice start); the deck as run is
    kept at `keep`, beside the results, for the conditions check (deck_problems)."""
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / template.replace(".j2", "")
    deck.write_text(render_template(BENCHES / template, params))
    ngspice.run(deck, rundir)
    keep.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(deck, keep)
    return deck


def deck_problems(path: Path, spec: dict, s: dict, form: str) -> list[str]:
    """A rendered single-device deck against spec/lna.yaml and benches/devices.yaml: the model
    section and its temperatures are the form's, every drain at +-VDD/2, the lengths and the
    reference width are the settings'. One sentence a problem, naming the deck."""
    text = Path(path).read_text()
    bad = []
    lib = re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.M)
    if len(lib) != 1 or Path(lib[0][0]) != kit.model_lib():
        return [f"{path}: needs one `.lib {kit.model_lib()} <section>`, has {lib}"]
    corner = lib[0][1]
    want = speclib.temps(spec, form, "devices", corner)
    got = re.findall(r"^\s*foreach t (.+)$", text, re.M)
    if len(got) != 1 or [int(t) for t in got[0].split()] != want:
        bad.append(f"{path}: {corner} runs temperatures {got}, the {form} form has {want}")
    if "Poly resistor table bench" in text.split("\n", 1)[0]:
        return bad            # no drains or FETs in the resistor deck
    vd = [float(v) for v in re.findall(r"^VD\d+ \S+ 0 dc (\S+)", text, re.M)]
    if not vd or any(not math.isclose(abs(v), vds(spec), rel_tol=1e-9) for v in vd):
        bad.append(f"{path}: drains at {vd} V, not +-{vds(spec)} V (VDD/2)")
    fets = re.findall(r"^XM\d+ .* L=(\S+) W=(\S+) nf=(\S+)", text, re.M)
    if sorted(float(l) for l, _, _ in fets) != sorted(s["lengths_um"]) or any(
            float(w) != width_um(s) or int(n) != s["nf"] for _, w, n in fets):
        bad.append(f"{path}: devices {fets}, settings want L {s['lengths_um']}, "
                   f"W {width_um(s)}, nf {s['nf']}")
    return bad


def temps(spec: dict, form: str, corner: str) -> list[int]:
    t = speclib.temps(spec, form, "devices", corner)
    if not t:
        raise FlowError(f"spec/lna.yaml: model section {corner!r} is not in forms.{form}.devices")
    return t


def rundir(job: str) -> Path:
    return RUNS / job


def make_vars(s: dict) -> str:
    """DEVICES := the devices of benches/devices.yaml (Make variable)."""
    return f"DEVICES := {' '.join(s['devices'])}\n"
