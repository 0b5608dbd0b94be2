"""The RC post-layout view of one extraction style: `python3 -m zaslimlna.signoff.rc_view CELL STYLEDIR`.

Reads what extract.py left in STYLEDIR (Magic's RC netlist, .ext, .res.ext, the C-only netlist)
and writes:
  CELL.rcx_full.spice  Magic's resistor network with Magic's capacitances put back (rc_restore)
  CELL.rcx.spice       the same, quick internal nodes eliminated (rc_reduce): the post view
  CELL.rc.json         what the tests hold: capacitance per net and per pair of nets in every
                       view, the devices against the C-only view's, and the DC resistance from
                       the input devices' sources to the supply pins (full and reduced)
"""
import time
from pathlib import Path

from .common import cli, write_json
from . import magic_ext, rc_network, rc_reduce, rc_restore, spice_read
from ..errors import FlowError

SUPPLY_PORTS = ("VSS", "VDD")
MOS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
       "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_03v3_nvt")


def paths(styledir: Path, cell: str) -> dict[str, Path]:
    d = Path(styledir)
    return {"raw": d / f"{cell}.magic_rc.spice", "pex": d / f"{cell}.pex.spice",
            "rc_ext": d / f"{cell}.rc.ext", "res_ext": d / f"{cell}.res.ext",
            "full": d / f"{cell}.rcx_full.spice", "rcx": d / f"{cell}.rcx.spice",
            "json": d / f"{cell}.rc.json"}


def supply_paths(net: spice_read.Netlist, node_net: dict[str, str]) -> dict[str, dict]:
    """For each MOS model and supply port: its source terminals (drain/source on the port's net).
    A supply port missing from the `.subckt` line, or one no MOS terminal sits on, is an error:
    its path would drop out of the report unmeasured."""
    out = {}
    missing = [port for port in SUPPLY_PORTS if port not in net.ports]
    if missing:
        raise FlowError(f"{net.cell}: supply port(s) {', '.join(missing)} not among the RC view's "
                        f"ports {' '.join(net.ports)}")
    for port in SUPPLY_PORTS:
        found = len(out)
        for model in MOS:
            terms = {n for d in net.devices if d.model == model
                     for n in (d.nodes[0], d.nodes[2]) if node_net.get(n) == port}
            if terms:
                out[f"{model.split('__')[1]}:{port}"] = {"model": model, "port": port,
                                                         "sources": terms}
        if len(out) == found:
            raise FlowError(f"{net.cell}: no MOS drain or source of {', '.join(MOS)} on supply "
                            f"port {port}")
    return out


def _table(tab: dict[tuple[str, str], float]) -> dict[str, float]:
    return {f"{a}|{b}": c for (a, b), c in sorted(tab.items())}


def inputs(cell: str, styledir: Path) -> tuple:
    """(Magic's RC netlist, the C-only netlist, the .ext, the .res.ext) as read, each file held
    whole: both Magic files end with one `device` line per device of the netlist written from
    them, so a file cut short, or one of another extraction, has another count."""
    p = paths(styledir, cell)
    raw = spice_read.read(p["raw"], cell)
    pex = spice_read.read(p["pex"], cell)
    ext = magic_ext.read_ext(p["rc_ext"])
    res = magic_ext.read_res_ext(p["res_ext"])
    for key, n in (("rc_ext", ext.devices), ("res_ext", res.devices)):
        if n != len(raw.devices):
            raise FlowError(f"{p[key]}: {n} `device` lines, {len(raw.devices)} devices in "
                            f"{p['raw'].name}: not the whole extraction the netlist came from")
    return raw, pex, ext, res


def build(cell: str, styledir: Path) -> dict:
    p = paths(styledir, cell)
    t0 = time.monotonic()
    raw, pex, ext, res = inputs(cell, styledir)
    full = rc_restore.restore(raw, ext, res.position)
    reduced, stats = rc_reduce.reduce(full)
    header = (f"{cell}: RC post-layout view ({Path(styledir).name}), from Magic's extraction in "
              f"{styledir}\nresistors from extresist; capacitances from the .ext (rc_restore.py)")
    spice_read.write(full, p["full"], header + "\nunreduced")
    spice_read.write(reduced, p["rcx"], header + f"\nquick nodes eliminated (rc_reduce.py): {stats}")

    views = {"c_only": pex, "magic_rc": raw, "rc_full": full, "rc": reduced}
    node_nets = {k: rc_network.nets_of(v) for k, v in views.items()}
    tables = {k: rc_network.cap_table(v, node_nets[k]) for k, v in views.items()}
    sig = {k: rc_network.device_signatures(views[k], node_nets[k]) for k in ("c_only", "rc")}
    dev_diff = sorted(str(k) for k in set(sig["c_only"]) | set(sig["rc"])
                      if sig["c_only"][k] != sig["rc"][k])
    r_paths = {}
    for name, sp in supply_paths(reduced, node_nets["rc"]).items():
        r_full = rc_network.dc_resistance(full, sp["sources"], {sp["port"]})
        r_red = rc_network.dc_resistance(reduced, sp["sources"], {sp["port"]})
        r_paths[name] = {"model": sp["model"], "port": sp["port"], "terminals": len(sp["sources"]),
                         "ohm_full": r_full, "ohm": r_red}
    report = {
        "cell": cell, "style": Path(styledir).name, "netlist": str(p["rcx"]),
        "per_net_f": {k: rc_network.per_net(t) for k, t in tables.items()},
        "pairs_f": {k: _table(t) for k, t in tables.items()},
        "devices": {"c_only": sum(sig["c_only"].values()), "rc": sum(sig["rc"].values()),
                    "differences": dev_diff},
        "supply_paths": r_paths,
        "reduction": stats,
        "seconds": round(time.monotonic() - t0, 2),
    }
    write_json(p["json"], report)
    if dev_diff:
        raise FlowError(f"{cell}: RC view devices differ from the C-only view's: {dev_diff[:3]}")
    return report


def main(cell, styledir):
    r = build(cell, Path(styledir))
    st = r["reduction"]
    print(f"rc_view {cell} [{r['style']}]: {st['nodes_in']} -> {st['nodes_out']} nodes, "
          f"{st['resistors_in']} -> {st['resistors_out']} R, {r['seconds']} s")
    for name, sp in r["supply_paths"].items():
        print(f"  R {name}: {sp['ohm']:.3f} ohm ({sp['terminals']} source terminals)")
    return True


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.rc_view CELL STYLEDIR", 2)
