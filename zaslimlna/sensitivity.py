"""NF sensitivity to gate resistance and input capacitance, on the RC view at SS 125 C:
`python3 -m zaslimlna.sensitivity CELL NETLIST OUT.json` (NETLIST: the RC view of the SS
section's extraction style, build/<cell>/ext/<style>/<cell>.rcx.spice).

First route: the small-signal bench (bench.py, benches/bench_smallsig.spice.j2, .ac/.noise)
as it runs, on copies. Per gate path of gate_res.GATES, a copy of the RC netlist with DR_OHM
in series between the MiM's top-plate terminal and the rest of the gate net; for the input, the
rendered deck with DC_F from IN to ground added. The figure is the change of the worst NF over
the band, per ohm and per 0.1 pF.
Second route: noise arithmetic on .ac transfers, no .noise of the changed circuit. The
amplifier's own output noise is held (F0 - 1 of the source's share, from the unchanged bench);
the signal's transfer from the source EMF to OUT, H_s, falls to H_s' (the changed bench's .ac);
an added resistor brings its own thermal noise 4 k T DR, through H_x, the transfer to OUT of a
1 V AC source in its place (the source EMF at 0):
    F(f) = 1 + (F0(f) - 1) |H_s / H_s'|^2 + (T / T0) (DR / Rs) |H_x / H_s'|^2
worst over the band, against the unchanged worst. Each path's change is about half the
resistor's own noise and half the signal it takes (F0 - 1 is large at SS 125 C); for GN the
resistor sits in series with the source through CIN (|H_x / H_s| ~ 1), GP's reaches MP's gate
only. What it leaves out (the amplifier's noise moving with its source impedance) keeps the two
routes within a factor 2, not closer. The input capacitance has no second route here: it adds
no noise, and what it costs is mostly the amplifier's noise moving with the source admittance
(held above), not signal.
"""
import json
import sys
from pathlib import Path

import numpy as np

from . import RUNS, band, bench, kit, ngspice, noise, spec as speclib
from .errors import FlowError
from .netlist import render_template
from .signoff import rc_network, spice_read
from .signoff.gate_res import MIM, gates_of

CORNER = "ss"            # the model section, at the hottest temperature of spec/lna.yaml
DR_OHM = 5.0             # series R added to each gate path
DC_F = 0.1e-12           # capacitance added from IN to ground
FACTOR = 2.0             # the second route's agreement, either way


def plate_node(net: spice_read.Netlist, gate_net: str, where: Path) -> tuple[str, str]:
    """(MiM instance, its top-plate node) of the MiM whose top plate is on gate_net."""
    nets = rc_network.nets_of(net)
    hits = [(d.name, d.nodes[0]) for d in net.devices if d.model == MIM and nets.get(d.nodes[0]) == gate_net]
    if len(hits) != 1:
        raise FlowError(f"{where}: {len(hits)} {MIM} with the top plate on {gate_net} (one expected)")
    return hits[0]


def split_plate(netlist: Path, cell: str, gate_net: str, element: str, out: Path) -> dict:
    """A copy of the netlist with `element` (e.g. `R 5`, `V dc 0 ac 1`) between the MiM's
    top-plate terminal and the rest of gate_net: the MiM's c0 moves to a new node."""
    net = spice_read.read(netlist, cell)
    inst, node = plate_node(net, gate_net, netlist)
    new = f"{node}_sens"
    lines, done = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0] == inst and not done:
            if words[1] != node:
                raise FlowError(f"{netlist}: {inst}'s first node is {words[1]}, not {node}")
            line = " ".join([inst, new, *words[2:]])
            kind, value = element.split(" ", 1)
            lines += [line, f"{kind}SENS_{gate_net} {new} {node} {value}"]
            done = True
            continue
        lines.append(line)
    if not done:
        raise FlowError(f"{netlist}: no line for {inst} (one line per element expected)")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return {"mim": inst, "plate_node": node}


def _smallsig(p: dict, s: dict, rundir: Path, spec: dict, temp: int, extra: str = "") -> dict:
    """The small-signal bench as bench.run_smallsig runs it; `extra` goes after the DUT line."""
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "smallsig.spice"
    text = render_template(bench.BENCHES / s["template"], {**p, **s, "temps": [temp]})
    if extra:
        lines = text.splitlines()
        at = [i for i, ln in enumerate(lines) if ln.split()[:1] == ["XDUT"]]
        if len(at) != 1:
            raise FlowError(f"{s['template']}: {len(at)} XDUT lines (one expected) to add `{extra}` after")
        lines.insert(at[0] + 1, extra)
        text = "\n".join(lines) + "\n"
    deck.write_text(text)
    ngspice.run(deck, rundir)
    return bench.smallsig_figures(rundir, temp, p["rs"], s, band.worst_of(spec))


def _transfer(p: dict, s: dict, rundir: Path, temp: int) -> np.ndarray:
    """|v(out)| per band point with the source's EMF at 0 and the DUT's own 1 V AC source."""
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "transfer.spice"
    deck.write_text(f"""* transfer from a 1 V AC source in a gate path to OUT (the source EMF at 0)
.lib {p['model_lib']} {p['corner']}
.include {p['dut']}
VDD vdd 0 dc {p['vdd']}
VSRC src 0 dc 0
RS src in {p['rs']}
XDUT in out vdd 0 {p['cell']}
CL out 0 {p['cload']}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
reset
option temp={temp}
ac lin {s['npts']} {p['f_lo']} {p['f_hi']}
let hx = mag(v(out))
wrdata {rundir}/hx.txt hx
quit
.endc
.end
""")
    ngspice.run(deck, rundir)
    return ngspice.read_table(rundir / "hx.txt")["hx"]


def within_factor(a: float, b: float, k: float = FACTOR) -> bool:
    """True when a and b have one sign and neither is more than k times the other."""
    return bool(a * b > 0 and max(a / b, b / a) <= k)


def second_route_db(nf0_db, signal_ratio, transfer_ratio, own: float, worst: str) -> float:
    """Change of the worst NF over the band by the second route (module docstring), dB:
    signal_ratio = H_s' / H_s, transfer_ratio = H_x / H_s per band point, own = (T / T0) DR / Rs."""
    f0 = noise.db_to_factor(nf0_db)
    sig = np.asarray(signal_ratio, float)
    f = 1 + (f0 - 1) / sig ** 2 + own * (np.asarray(transfer_ratio, float) / sig) ** 2
    return band.fold(noise.factor_to_db(f), worst) - band.fold(nf0_db, worst)


def _h_s(rundir: Path, temp: int, rs: float) -> np.ndarray:
    """|v(out) / source EMF| per band point from the small-signal bench's .ac table."""
    ac = ngspice.read_table(rundir / f"ac_{temp}.txt")
    zin = ac["zre"] + 1j * ac["zim"]
    return ac["gain"] * np.abs(zin / (zin + rs))


def run(cell: str, netlist: Path, rundir: Path | None = None) -> dict:
    kit.pdk_root()
    spec = speclib.load()
    cond = spec["conditions"]
    temp = int(max(cond["temps_c"]))
    netlist = bench.check_dut(Path(netlist), cell, "post", CORNER, spec)
    s = bench.load_settings()["smallsig"]
    rundir = Path(rundir or RUNS / f"{cell}-sensitivity").resolve()
    p0 = bench.common_params(cell, "post", CORNER, netlist, cond)
    base = _smallsig(p0, s, rundir / "base", spec, temp)
    h_s = _h_s(rundir / "base", temp, p0["rs"])
    t_ratio = (temp + noise.KELVIN) / cond["nf_reference_k"]
    worst = band.worst_of(spec)["nf_db"]
    nf0 = base["band"]["nf_db"]
    out = {"cell": cell, "netlist": str(netlist), "corner": CORNER, "temp_c": temp,
           "rc_style": speclib.rc_style(spec, CORNER), "delta_ohm": DR_OHM, "delta_f": DC_F,
           "rs_ohm": p0["rs"], "t_over_t0": t_ratio, "worst": worst, "factor": FACTOR,
           "f_hz": base["band"]["f_hz"], "base": {"nf_db": base["nf_db"], "nf_band_db": nf0},
           "gates": {}}
    for dev, gate in gates_of(cell).items():
        g = gate["net"]
        copy = rundir / g / f"{cell}.rcx.spice"
        where = split_plate(netlist, cell, g, f"R {DR_OHM}", copy)
        got = _smallsig({**p0, "dut": str(copy)}, s, rundir / g, spec, temp)
        signal = _h_s(rundir / g, temp, p0["rs"]) / h_s
        vcopy = rundir / f"{g}-transfer" / f"{cell}.rcx.spice"
        split_plate(netlist, cell, g, "V dc 0 ac 1", vcopy)
        transfer = _transfer({**p0, "dut": str(vcopy)}, s, rundir / f"{g}-transfer", temp) / h_s
        meas = got["nf_db"] - base["nf_db"]
        own = t_ratio * DR_OHM / p0["rs"]
        out["gates"][g] = {
            "device": dev, "cap": gate["cap"], **where, "nf_db": got["nf_db"],
            "nf_band_db": got["band"]["nf_db"], "dnf_db": meas, "db_per_ohm": meas / DR_OHM,
            "signal_ratio": signal.tolist(), "transfer_ratio": transfer.tolist(),
            "predicted_db_per_ohm": second_route_db(nf0, signal, transfer, own, worst) / DR_OHM,
            "own_noise_db_per_ohm": second_route_db(nf0, 1.0, transfer / signal, own, worst) / DR_OHM,
        }
        x = out["gates"][g]
        x["agrees"] = within_factor(x["db_per_ohm"], x["predicted_db_per_ohm"])
    got = _smallsig(p0, s, rundir / "IN", spec, temp, extra=f"CSENS_IN in 0 {DC_F:g}")
    out["in_cap"] = {"nf_db": got["nf_db"], "nf_band_db": got["band"]["nf_db"],
                     "dnf_db": got["nf_db"] - base["nf_db"],
                     "db_per_0p1pf": (got["nf_db"] - base["nf_db"]) * (0.1e-12 / DC_F),
                     "signal_ratio": (_h_s(rundir / "IN", temp, p0["rs"]) / h_s).tolist()}
    for k, v in [*((f"gates.{g}", x["db_per_ohm"]) for g, x in out["gates"].items()),
                 ("in_cap", out["in_cap"]["db_per_0p1pf"])]:
        if not np.isfinite(v):
            raise FlowError(f"{cell} sensitivity {k}: not a number (run folder {rundir})")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m zaslimlna.sensitivity CELL NETLIST OUT.json", file=sys.stderr)
        return 2
    try:
        r = run(argv[0], Path(argv[1]))
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(r, indent=1))
    tmp.replace(out)
    print(f"sensitivity {r['cell']} ({r['corner']} {r['temp_c']} C, {r['rc_style']}): worst NF "
          f"{r['base']['nf_db']:.3f} dB; " + "; ".join(
              f"{g} +{r['delta_ohm']:g} ohm {x['db_per_ohm']:.4f} dB/ohm (second route "
              f"{x['predicted_db_per_ohm']:.4f})" for g, x in r["gates"].items())
          + f"; IN +0.1 pF {r['in_cap']['db_per_0p1pf']:.4f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
