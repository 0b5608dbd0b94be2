# zaslimlna

The smallest inductor-free sub-GHz LNA on SKY130 (sky130A) at 1.2 V, found by building three
classic rivals to one specification table (`spec/lna.yaml`, from the specification in
`../shared/specification.md`) and comparing them on area against NF, gain and current:
CS with a 50 ohm shunt termination, inverter-based resistive shunt feedback (`lna_fb`: split
gates, the NMOS a copy of a reference diode fed by parallel poly resistors (the current follows
the poly corner as the devices do), the PMOS gate on a divider from VDD to the output (it carries
what the NMOS sets), the feedback resistor DC-blocked by a MiM), and
common gate with 1/gm = 50 ohm. The flow draws a cell with its own generators (gdstk), signs it
off with Magic and the kit's KLayout deck, matches it in netgen LVS, extracts it and simulates it
again in ngspice. Today only `lna_fb` is laid out and signed off; `lna_cs` and `lna_cg` are sized
and simulated pre layout only, with no layout, no sign-off and no area (`laid_out` in
`spec/rivals.yaml`). What is not yet built or met stands in the one list below.

## Set-up (a fresh machine of the `chip` kind: Python 3.11, ngspice, Magic, netgen, KLayout, $PDK_ROOT/sky130A)

    make          # the main job: installs the Python packages, runs the full-form flow (lna_fb
                  # from layout to sign-off, the other rivals pre layout), the tests, and prints
                  # the one list of what is unmet (full form)
    make test     # the tests: short-form sign-off, the spec check, then pytest (what CI runs)

`make` with no target is the main job (`.DEFAULT_GOAL := all`; `tests/test_default_goal.py` asks
make itself on a clean copy). How long it takes, measured with `time`:
- `make test` (CI's form): 1311 s on 2 cores, `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`
  on a clean clone at commit 7e9622b (2590 s at c0889b6, which sized every rival again in the
  tests, with all other cores loaded).
- `make` (the main job) on a clean clone (`git clone`, then `HOME=$(mktemp -d)`) at commit a72e613,
  each run to its end with exit 0 and its one list printed:
  - 8 cores: 60 min 24 s, `time make` (user 271 min), with up to six other simulation and
    extraction processes on the machine for most of the run;
  - 2 cores: 100 min 7 s, `time taskset -c 0,1 make` (user 175 min), the other six cores busy
    with other simulations.
  Most of it is the full form's two-tone and P1dB benches on the RC view (15 section-temperatures
  of one core each, the three temperatures of a section in one ngspice run), then `make test`.
`.ci/run` calls `make test` and ends with the one list. Without `$PDK_ROOT/sky130A` or a tool, the
flow stops with `nokit: <why>` and a non-zero exit.

## Flow (Make targets; files in, files out, so `make -j` shares the cores)

| target | makes |
|---|---|
| `make sizing CELL=lna_fb` | `params/lna_fb.yaml` from theory (`zaslimlna/sizing/lna_fb.py`: spec conditions, the design choices in `params/sizing/lna_fb.yaml`, the device tables and fitted gamma); `reports/lna_fb/sizing.md` comes with the full-form sign-off (hand design beside the measured current, NF, source-path R and area) |
| `make netlist CELL=lna_fb` | `build/lna_fb/lna_fb.spice` from `netlists/lna_fb.spice.j2` and `params/lna_fb.yaml` |
| `make layout CELL=lna_fb` | `build/lna_fb/lna_fb.gds` (top cell `lna_fb`) from `zaslimlna/layout/` and the same params |
| `make drc` | Magic full DRC and KLayout `sky130A_mr.drc` (feol, beol, offgrid): `build/lna_fb/drc_*.json` |
| `make extract` | Magic extraction, one process per RC-corner style (nom, hrhc, lrlc): in `build/lna_fb/ext/<style>/` the LVS netlist, the C-only view `lna_fb.pex.spice` (diagnostic) and the RC view `lna_fb.rcx.spice` (the post view: Magic's resistor network with Magic's capacitances put back, quick nodes eliminated exactly at DC; `zaslimlna/signoff/rc_view.py`, why in `docs/tool-notes.md`) |
| `make plates` | the MiM plate correction by two routes per RC-corner style: the views are extracted with a copy of the kit's tech file whose `planeorder` puts the MiM planes above their bottom metals (`zaslimlna/signoff/stacked_tech.py`), so Magic no longer adds met4-over-met3 capacitance between a MiM's own plates; what that removes, Magic with the kit's file minus the flow's C-only view, against met4-over-capm area x the tech file's plate capacitance (`mim_plates.py`), within 10%: `build/lna_fb/ext/<style>/lna_fb.plates.json` |
| `make lvs` | netgen, extracted vs schematic (unique match, no property error past the kit's tolerances, pins matched by name), and the `.subckt` port order of the schematic and of the LVS, C-only and RC netlists of every style held to `pins` in `params/lna_fb.yaml` (the benches instantiate by position; netgen passes a swap): `build/lna_fb/lvs.json` |
| `make ring` | guard-ring closure around the input device: `build/lna_fb/ring.json` |
| `make squares` | supply-path resistance counted on the layout (squares x the tech file's sheet R), the second route for the RC view's |
| `make gate_res` | the input devices' gate paths (gate terminals of the N fingers, 1/N A each, mean voltage, to the MiM top plate) by two routes held within 30%: the RC view of every style with Magic's half-finger gate lump replaced by the distributed in-channel poly rs W/(3 L N) (`zaslimlna/signoff/gate_res.py`), and squares on the GDS with the channel poly in the solve (`gate_squares.py`): `build/lna_fb/gate_res.json` |
| `make sensitivity` | worst-over-band NF per ohm in series with each gate path (GN, GP) and per 0.1 pF from IN to ground, on the RC view at SS 125 C (`zaslimlna/sensitivity.py`, .ac/.noise only), with a second route from .ac transfers: `build/lna_fb/sensitivity.json` |
| `make pre post FORM=short` | benches (.op, .ac, S11 via scikit-rf, .noise NF, two-tone IIP3, P1dB) pre layout and on the RC view; `make post_c` on the C-only view |
| `make signoff` | all of the above and `reports/lna_fb/signoff.md` (full form; short form stays in build/) |
| `make second_route` | every reported figure again by a second, independent method at TT 27 C, pre and post (table below): `build/lna_fb/second-<form>/`, the comparison in `reports/lna_fb/second_route.md` (full form; short form stays in build/); fails when a pair disagrees |
| `make mc CELL=lna_fb` | fixed-seed Monte Carlo (seeds in `benches/lna_benches.yaml` `mc`), pre and on the RC view, one ngspice start per run: mismatch only (`tt_mm`, 27 C) and process plus mismatch (`<corner>_mm`) where the committed full form is worst; 30 samples in the full form, 8 in CI (the least-margin pair only); gain, NF, S11 and current held at mean -/+ 3 sigma |
| `make two_tone_study` | the two-tone bench's .tran under other solver settings (reltol, trtol, settling, step; `benches/two_tone_study.yaml`) at the pair whose IM3 products split most: `build/lna_fb/two_tone_study.json` (`two_tone_study run`, minutes a variant), then `reports/lna_fb/two_tone_study.md` (`report`); `tests/test_two_tone_convergence.py` holds the bench's two IM3 products within 0.5 dB there and its IIP3 within 0.1 dB of a 10x tighter reltol |
| `make check` | every figure against `spec/lna.yaml`: the table, then the open rows with each row's worst corner-temperature and the one list of what is unmet (the delivered LNA), or a rival's findings with their causes |
| `make pre check sizing_report CELL=lna_cs` (or `lna_cg`) | a rival without a layout: its pre-layout benches, its findings, `reports/<cell>/sizing.md` (full form) |
| `make rivals [FORM=...]` | the same for every rival beside the delivered LNA (`spec/rivals.yaml`) |
| `make milestone` | `reports/milestone1.md` from the full-form build of every rival (run after `make rivals FORM=full`) |
| `make gamma` | channel-noise gamma (vs gm and gd0), alpha and 1/f corner of nfet/pfet_01v8_lvt at L = 0.35, 0.7 um over gm/Id 5-20 S/A: `params/devices/gamma.yaml`, `reports/devices/gamma.md`; prints the typical table |
| `make devices` | gm/Id tables (Id/W, gm/Id, gm/gds, fT, Vdsat, Cgg vs Vgs) of the same devices at every corner-temperature: `params/devices/*.csv`, read by `zaslimlna/devices.py` (width for a gm at a gm/Id). Cgg by .ac (Im(Y11)/omega, overlaps included; fT from it) beside BSIM4's op cgg and its overlaps, held to each other within 5% |

`spec/lna.yaml` says what each form runs (`forms`) and which extraction style each model section
is simulated with post-layout (`rc_corners`: tt with nominal RC, ss with high-R high-C, ff with
low-R low-C). `FORM=short` (CI) runs the small-signal benches at all nine corner-temperatures
(TT/SS/FF x -40/27/125 C) and the slow two-tone/P1dB bench at TT 27 C and the pairs where the
committed full form is worst (a test holds this); `FORM=full` (the default of `make`) runs
everything everywhere, plus the C-only view for the report. The device benches (`make gamma
devices`) run typical 27 C in the short form, into `build/devices/short/`, and a test holds the
committed full-form data to it.

The full form also runs the kit's skewed model sections (`skewed_corners` in `spec/lna.yaml`),
informative and gating nothing: `sf` = fast NMOS / slow PMOS and `fs` = slow NMOS / fast PMOS in
this kit (read from the model's parameters, the opposite of the comment in `sky130.lib.spice`;
`tests/test_skew_sections.py` re-measures it), both benches at -40/27/125 C, pre and post layout
(nominal RC). `make pre post FORM=full` makes `build/lna_fb/bench-full/{pre,post}/{sf,fs}.json`
beside the binding ones; the report puts their worst figures in a table of their own after the
binding table, `make check` prints them after the open rows. The short form (CI) runs none.

## Rivals, findings and the one list of what is unmet

`spec/rivals.yaml` names the three rivals, each sized from theory as code
(`zaslimlna/sizing/<cell>.py`, design choices with their reasons in `params/sizing/<cell>.yaml`,
the interface in `zaslimlna/sizing/common.py`; `make sizing CELL=<cell>` writes
`params/<cell>.yaml`), and the delivered LNA (`lna_fb` until the comparison names a winner).
`make check CELL=<rival>` ends with that rival's **findings**: each binding row it misses, worst
corner-temperature, and the cause its sizing record states (the notes' NF bound with the fitted
gamma, or the limiting mechanism with its numbers). Findings are results for the comparison, not
skipped checks: they never fail the check, but a miss with no stated cause does. Rivals without
a layout yet are held pre layout, their area reported as not laid out.

**The one list** (`python -m zaslimlna.unmet --form short|full`, `zaslimlna/unmet.py`), printed at
the end of `make check` for the delivered LNA, by `make`, and as CI's last lines
(`build/unmet-<form>.txt`): "Unmet (N)", first the delivered LNA's binding rows not met (worst
corner-temperature, view, figure), then every deliverable of the specification not yet built,
then the listed misses. It is empty only when all are built and met.
- `spec/deliverables.yaml`: one entry for each row, cell, view, bench, proof and fault of the
  specification, with its section. An entry is built when its artifacts exist AND its proof holds
  (`zaslimlna/deliverables.py` looks it up): each gate JSON says `"pass": true`, each named test
  passed in the last pytest report (`build/pytest.xml`, written by `make test`).
- `reports/<cell>/attempts.yaml` (`zaslimlna/attempts.py`): the recorded attempts at a row that
  misses (date, change, figure, command, analysis), and optionally `out_of_reach`, the analysis
  that shows it out of reach. The list prints such a row with its best figure and its count.
- `tests/listed_misses.yaml`: the project's own test cases that fail on the truth, kept as strict
  expected failures (`tests/conftest.py` marks them; no test file marks one itself).
- `make release` refuses while the list holds anything, except a row with three recorded
  attempts and an out-of-reach analysis; a deliverable not built is never excepted.
  `tests/test_unmet.py` holds the list and the release on copies in a run folder.

## The first milestone and the frozen table

`reports/milestone1.md` (`python -m zaslimlna.milestone`): per binding row its limit, what hand
analysis (the rivals' sizing records) and the rivals' pre-layout simulations over the 9
corner-temperatures say is reachable, and the decision with its reason (`spec/lna.yaml`
`milestone`): every row confirmed. A limit never changes: the specification's figure is the
limit, and the loader refuses a `revised` field, naming the file and the row. `spec/lna.limits.frozen`
holds the limits and their sha256; `spec.load()` refuses `spec/lna.yaml` if any limit differs
(tests/test_freeze.py moves each by 0.01 and must fail).

## Second routes (`zaslimlna/second_route.py`, `benches/second_route.yaml`, `tests/test_second_route.py`)

Each reported figure is measured again by an independent method, in CI at TT 27 C on `lna_fb`,
pre layout and on the RC view. Band figures agree at each of the 7 band points as well as at their
worst (a swapped band edge shows). Each pair also has a test where the second route is fed a
wrong input (a doubled output, a doubled transfer, the band read from the other edge, swapped tone
powers, a swapped current sign, a GDS one edge longer) and must disagree.

| figure | first route (the benches) | second route | tolerance |
|---|---|---|---|
| S11 | Zin = V(IN)/I(RS) from `.ac`, S11 through scikit-rf | ngspice's own `.sp` analysis (S_1_1, 50 ohm port) | 0.3 dB |
| gain | `.ac` \|V(OUT)/V(IN)\| | `.tran` with a -50 dBm tone on every band point at once, coherent DFT | 0.3 dB |
| NF | `.noise`, the source resistor's share separated and referred to 290 K | `.noise` with the source resistor noiseless (`noisy=0`), its share computed as 4 k T0 Rs \|H\|^2 from `.ac` | 0.3 dB |
| IIP3 | one two-tone point at -30 dBm | two-tone at -45 and -35 dBm: each extrapolation, and the IM3 slope 3 +/- 0.2 | 1 dB (the intercept moves with the tone power: 5th order, numerics at -45 dBm) |
| supply current | `.op` | mean supply current over the `.tran` record | 2 % |
| area | `layout.json` (gdstk bounding box) | KLayout's bounding box of the GDS top cell, read apart | 2 % |

Every gate bites at its edge: `tests/test_gate_edges.py` (each binding row at its limit passes, 0.01
past it on the failing side is a MISS named in the one list; NaN, a missing corner or view fail),
`tests/test_gate_edges_signoff.py` (the DRC, LVS, ring and extraction gates fed reports and layouts
one step past clean), `tests/test_lvs_alone.py` (on every laid-out cell, damages only LVS sees: a
MOSFET's W and L, a poly resistor's L and a MiM's W just past the tolerance read from the kit's
netgen setup, in the layout and in the extracted netlist, each passing both DRC decks and the ring
check, with its twin just inside passing LVS; ports swapped in a `.subckt` line; pin labels
swapped), `tests/test_band_worst.py` (max NF and S11, min gain, the lowest -3 dB edge; `worst` in
`spec/lna.yaml` is held to each row's `dir`).

NF uses the standard definition: the 50 ohm source's noise at 290 K whatever the simulation
temperature (`zaslimlna/noise.py`: also kT, noise bandwidth, Friis, pads, shot noise).

## Layout
- `params/` sizes (one source for netlist and layout), `netlists/` Jinja2 netlists,
  `benches/` bench templates and settings, `spec/` the specification table,
  `zaslimlna/` the glue (`layout/` generators, `signoff/` Magic/KLayout/netgen scripts),
  `tests/` pytest, `tests/cases/` inputs the project writes itself, `tests/faults/` the planted
  faults (deliberate test faults, each an edit to a copy in a test's run folder: a licon slid onto
  a gate, the feedback resistor opened, the guard ring broken, a device at a quarter of its
  fingers; `zaslimlna/` holds no fault code and no test-only parameter,
  `tests/test_no_fault_code_in_product.py`), `reports/` committed reports.
- Every committed report is made through `python -m zaslimlna.report_data OUT -- WRITER ARGS`
  (the Make rules call it): it writes `build/commit.json` (the commit the report names, with any
  modified tracked source), runs the writer and copies the build files the writer read beside the
  report, in `reports/<dir>/data/<stem>/` with `made.json` (command, outputs, files).
  `tests/test_report_data.py` makes each committed report again from that data alone, in a copy
  of the tracked tree, and fails on any byte of difference (a report edited outside its writer, a
  figure from data that is not committed, a writer changed since the report was made).
- Every gate fails closed: a missing tool, file, figure, report section or layer, an unparsed
  line, a non-numeric value or an undecided result is an error naming the file and what is wrong
  (`tests/test_garbled_signoff_inputs.py`, `tests/test_garbled_analysis_inputs.py`,
  `tests/test_report_inputs.py`, `tests/test_make_fails_closed.py`: each gate's input removed and
  garbled). A value absent by design (a bench the short form does not run) is said so from
  `spec/lna.yaml` `forms`, and the reports print that reason.
- Every worst, least or greatest value judged or reported is tested with unequal inputs fed in both
  orders (`tests/test_both_orders_*.py`); `tests/test_words.py` holds every tracked file to the
  project's terms and to the one installed process kit named (sky130A).
- Never committed: GDS, waveforms, extraction output, logs (`.gitignore`).

## Packages
Python 3.11 with numpy, scipy, scikit-rf, gdstk, spicelib, pytest, Jinja2, PyYAML, klayout, matplotlib
(from PyPI, installed by `make install` from `pyproject.toml`). All are served as named.
