# zaslimlna

The smallest inductor-free sub-GHz LNA on SKY130 (sky130A) at 1.2 V, found by building three
classic rivals to one specification table (`spec/lna.yaml`, from the user's brief in
`../shared/brief.md`) and comparing them on area against NF, gain and current:
CS with a 50 ohm shunt termination, inverter-based resistive shunt feedback (`lna_fb`), and
common gate with 1/gm = 50 ohm. Every cell is drawn here (gdstk), signed off with Magic and the
kit's KLayout deck, matched in netgen LVS, extracted, and re-simulated in ngspice.

## Set-up (a fresh machine of the `chip` kind: Python 3.11, ngspice, Magic, netgen, KLayout, $PDK_ROOT/sky130A)

    make          # installs the Python packages, then the main job: full-corner sign-off and check
    make test     # the tests: short-form sign-off, the spec check, then pytest (what CI runs)

`.ci/run` calls `make test` and prints the open-rows list. Without `$PDK_ROOT/sky130A` or a tool,
the flow stops with `nokit: <why>` and a non-zero exit.

## Flow (Make targets; files in, files out, so `make -j` shares the cores)

| target | makes |
|---|---|
| `make netlist CELL=lna_fb` | `build/lna_fb/lna_fb.spice` from `netlists/lna_fb.spice.j2` and `params/lna_fb.yaml` |
| `make layout CELL=lna_fb` | `build/lna_fb/lna_fb.gds` (top cell `lna_fb`) from `zaslimlna/layout/` and the same params |
| `make drc` | Magic full DRC and KLayout `sky130A_mr.drc` (feol, beol, offgrid): `build/lna_fb/drc_*.json` |
| `make extract` | Magic extraction in its own process: LVS and C-parasitic netlists in `build/lna_fb/ext/` |
| `make lvs` | netgen, extracted vs schematic: `build/lna_fb/lvs.json` |
| `make ring` | guard-ring closure around the input device: `build/lna_fb/ring.json` |
| `make pre post FORM=short` | benches (.op, .ac, S11 via scikit-rf, .noise NF, two-tone IIP3) pre and post layout |
| `make signoff` | all of the above and `reports/lna_fb/signoff.md` (full form; short form stays in build/) |
| `make check` | every figure against `spec/lna.yaml`: the table, then the open-rows list |

`FORM=short` runs TT 27 C, SS 125 C, FF -40 C (CI); `FORM=full` (the default of `make`) runs
TT/SS/FF at -40/27/125 C.

NF uses the standard definition: the 50 ohm source's noise at 290 K whatever the simulation
temperature (`zaslimlna/rf.py`).

## Layout
- `params/` sizes (one source for netlist and layout), `netlists/` Jinja2 netlists,
  `benches/` bench templates and settings, `spec/` the specification table,
  `zaslimlna/` the glue (`layout/` generators, `signoff/` Magic/KLayout/netgen scripts),
  `tests/` pytest, `tests/cases/` inputs the project writes itself, `reports/` committed reports.
- Never committed: GDS, waveforms, extraction output, logs (`.gitignore`).

## Packages
Python 3.11 with numpy, scipy, scikit-rf, gdstk, spicelib, pytest, Jinja2, PyYAML, klayout
(from PyPI, installed by `make install` from `pyproject.toml`). All are served as named.
