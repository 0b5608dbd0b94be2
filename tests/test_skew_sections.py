"""The kit's skewed sections slow the device spec/lna.yaml skewed_corners says (not the one the
section's comment in sky130.lib.spice names): one ngspice start measures nfet and pfet_01v8_lvt
under tt and every skewed section; the slow device must carry less current than at tt, the
other more."""
from zaslimlna import kit, ngspice, spec as speclib
from zaslimlna.netlist import render_template
from conftest import CASES

# the operating point of the comment in spec/lna.yaml
BIAS = dict(w_um=10, l_um=0.35, vgs_v=0.7, vds_v=0.6, temp_c=27)
DEVICES = ("nfet", "pfet")


def test_skewed_sections_slow_the_device_the_spec_names(pdk, rundir):
    spec = speclib.load()
    skewed = speclib.skewed_sections(spec)
    assert skewed, "spec/lna.yaml names no skewed section"
    sections = ["tt", *skewed]
    (rundir / "kitmodels").symlink_to(kit.model_lib(pdk).parent)   # circbyline lowercases paths
    deck = rundir / "skew_sections.spice"
    deck.write_text(render_template(CASES / "skew_sections.spice.j2",
                                    dict(sections=sections, models="kitmodels", **BIAS)))
    ngspice.run(deck, rundir)
    idd = {}
    for section in sections:
        t = ngspice.read_table(rundir / f"id_{section}.txt")
        idd[section] = {d: float(t[d][0]) for d in DEVICES}
    for section in sections:
        for d in DEVICES:
            assert 10e-6 < idd[section][d] < 1e-3, f"{section} {d}: {idd[section][d]:.3g} A"
    for section in skewed:
        slow = speclib.slow_device(spec, section)
        fast = next(d for d in DEVICES if d != slow)
        got = {d: f"{idd[section][d] * 1e6:.1f} uA (tt {idd['tt'][d] * 1e6:.1f})" for d in DEVICES}
        assert idd[section][slow] < idd["tt"][slow], \
            f"spec/lna.yaml says {section} slows the {slow}, measured {got}"
        assert idd[section][fast] > idd["tt"][fast], \
            f"spec/lna.yaml says {section} speeds up the {fast}, measured {got}"
