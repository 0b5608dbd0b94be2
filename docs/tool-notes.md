# Tool facts: the kit and the tools as the flow meets them

Additions to the shared kit notes, "Kit and tool facts (sky130A, Magic 8.3.629, netgen 1.5.321,
KLayout 0.30.8, ngspice 45)". Each figure names the command and the form that made it; "today's
lna_fb" is the split-gate design of commit d9f7199 and later, and a figure of an earlier layout
names its commit. The short-form `make` targets named here but `second_route` are parts of `make
signoff CELL=lna_fb FORM=short`; build/ is not committed.

## ngspice decks
- `.control`: `wrdata op_$t.txt` reads a variable `t.txt`; write `op_{$t}.txt`. After `reset` in a loop the noise plots are not always `noise1`/`noise2`: right after `noise`, `setplot previous` is the spectral-density plot (benches/device_gamma.spice.j2 relies on both).
- `option temp=$t` must come AFTER `reset` (reset restores the deck's options); `zaslimlna/bench_conditions.py` holds the two-tone bench's .tran options to it.
- PyYAML reads `1.0e9` as a string (YAML 1.1 wants `1.0e+9`); `zaslimlna/yamlio.py` loads with a YAML 1.2 float resolver.
- `.end` inside an `.include`d file does not end the including deck in ngspice 45: the benches include the extracted netlist by absolute path, as written.
- The kit's `.spiceinit` (`set ngbehavior=hsa`) makes W the total width of nf fingers; a deck run outside a folder that holds it reads every multi-finger device at the wrong width. `zaslimlna/ngspice.py` copies the kit's spinit beside every deck.

## DRC decks
- The KLayout `sky130A_mr.drc` has no licon-to-gate spacing rule (Magic's licon.11): a contact moved toward a gate is caught by KLayout only once it touches the poly (licon.5). `tests/test_faults.py::test_licon_to_poly_spacing_cut_fails_both_drc_decks` holds both on today's GDS (Magic licon.11, KLayout licon.5).
- KLayout `capm.2b` sizes every capm by 0.14 um and flags two such plates closer than 1.2 um unless met3 covers the gap, whatever the nets: two MiMs on one shared met3 plate at capm.2a (0.84 um) need met3 over the whole corner zone of the gap, out to 1.2 um past the end of the shorter plate. Where that met3 would come within capm.11 (Magic: 1.34 um) of another plate's capm, the two capm go 1.48 um apart instead (lna_fb: CF under CP, beside CBYP). Rule values from the two decks.
- Magic's full deck checks latch-up spacing (`LU.2`: every n-diffusion within 15 um of a p+ tap); the KLayout deck has no such rule. A device block 30 um from the substrate ring needs a tap strip of its own (lna_fb: a p+ strip under MN's VSS column; `make drc CELL=lna_fb` passes both decks).

## Junction capacitance in the schematic
- The sky130 FET subcircuits default to ad = as = pd = ps = 0: a schematic FET without them has no junction capacitance in ngspice, where the extracted netlist has it. netlists/lna_fb.spice.j2 gives them from the finger geometry (half of each shared 0.28 um strip per finger, as Magic splits it: `sd_half` in params/lna_fb.yaml); netgen's sky130 setup does not compare them.

## MiM plates in Magic's extraction
- Magic's sky130A tech file orders the MiM planes (cap1, cap2) after every metal in its extraction `planeorder`, so its met4-over-met3 overlap capacitance is never shielded by capm: over each cap_mim_m3_1 it adds the plate overlap between the MiM's own two plates on top of the device, at the tech file's 84.03 aF/um2 nominal, 191 at hrhc, 57.6 at lrlc. On today's lna_fb that is 0.840 pF IN-GN (CIN), 0.339 pF IN-GP (CP), 0.128 pF IN-FB (CF) and 0.128 pF VDD-VSS (CBYP) nominal; 1.910 / 0.770 / 0.291 / 0.291 pF at hrhc; 0.576 / 0.232 / 0.088 / 0.088 pF at lrlc, in parallel with each MiM as if it were more capacitor (`make plates CELL=lna_fb FORM=short` → build/lna_fb/ext/<style>/lna_fb.plates.json, `magic_f` of each pair). The flow extracts with a copy of the tech file whose planeorder puts cap1 right above metal3 and cap2 right above metal4 (`zaslimlna/signoff/stacked_tech.py`); Magic then shields the plates, and no other pair moves by more than 2 fF (`others_moved` is empty at every style; mim_plates.py fails if one moves). The Magic route (kit minus stacked) and the area route (met4 over capm x the plate value) agree within 0.001% on the three input MiMs and within 0.6% on CBYP (0.47% nominal, 0.25% hrhc, 0.59% lrlc; `rel` in the same files).

## Resistance in the tech file and on the layout
- Magic tech `extract` resistances are milliohm (per square / per cut); `(hrlc)` has the same R values as `(hrhc)` and `(lrhc)` as `(lrlc)` (the second letter is C). licon costs 185 ohm/cut on n-diff, 585 on p-diff (nominal; 280 and 840 at hrhc); via1 4.5 ohm/cut nominal, 15 at hrhc (`python3 -c "from zaslimlna.signoff import magic_tech as m; print(m.contact_resistances('hrhc'))"`, and `contact_ohm_per_cut` in build/lna_fb/squares.json of `make squares CELL=lna_fb FORM=short`).
- Squares count (`zaslimlna.signoff.squares`) on today's lna_fb, nominal: VSS (MN's sources to the VSS pin) 0.459 ohm, of which 0.269 in the licon cuts on n-diffusion and 0.116 in metal; VDD (MP's sources) 1.302 ohm, of which 1.048 in the licon cuts on p-diffusion and 0.134 in metal. At hrhc 0.666 and 1.850 ohm, at lrlc 0.285 and 0.812 (`make squares CELL=lna_fb FORM=short` → build/lna_fb/squares.json, `ohm`, `ohm_by_layer`, `metal_ohm`).

## RC extraction (Magic `extresist`)
- Magic 8.3.629's `extresist` moves coupling capacitance to ground: each net's coupling caps are added to its capacitance to the substrate before that is spread over the net's subnodes (resis/ResReadExt.c; Magic's tracker, RTimothyEdwards/magic: "`extresist` converts coupling capacitance to substrate capacitance and can double-count preserved coupling caps"). `ext2spice extresist on` then drops the coupling caps of a net whose node was replaced (`killnode`) and keeps, on top of the lumped share, those of a net whose node kept its name. On today's lna_fb, nominal, Magic's RC netlist as written puts 321 fF from IN to VSS where the C-only view has 240 fF (IN's couplings added to ground: S11), and OUT's total reads 265 fF against 158 fF (OUT-VSS 160 against 53 fF) (`make extract CELL=lna_fb FORM=short` → build/lna_fb/ext/nom/lna_fb.rc.json, `per_net_f` and `pairs_f`, `magic_rc` against `c_only`). `zaslimlna/signoff/rc_restore.py` keeps Magic's resistor network and per-subnode shares and rebuilds the capacitances from the same run's `.ext` (`node` substrate caps, `cap` couplings): the RC view reads IN 321 fF and OUT 160 fF there (`rc`). `tests/test_rc_view.py` holds it within 10% per net and per pair of the C-only view, and checks that the same comparison rejects Magic's netlist as written.
- `extresist` on a ring of p+ substrate taps makes the pwell inside the ring one tile row of nodes and joins the tap contacts of the ring's bottom side to those of its top side through it: a path of a few ohm across the cell where the substrate path is kohm, in parallel with the source-to-VSS metal. `extresist skip pwell` removes it (`zaslimlna/signoff/extract.tcl`). A comma list (`skip pwell,psd`) is silently ignored.
- `extract do resistance` alone (no `ext2sim`/`extresist all`) extracts only the nets over its default tolerance and leaves a gate net lumped. `extresist tolerance 1; extresist all` after `ext2sim labels on; ext2sim` takes every net (extract.tcl).
- A net label without a pin (text on the `.label` datatype only) names an internal net for Magic without making it a port: its subnodes read `GN.n12`, `BN.n48` instead of `a_<x>_<y>.n12`, and LVS is unchanged.
- Magic's RC netlist of today's lna_fb has 16,144 nodes and 25,204 resistors; `rc_reduce.py` eliminates internal nodes of degree <= 20 and time constant <= 1 ps (exact at DC) and leaves 912 nodes and 8,837 resistors, the same at every style (`make extract CELL=lna_fb FORM=short` prints it; `reduction` in build/lna_fb/ext/<style>/lna_fb.rc.json). `.option klu` factors the RC view's .tran faster than Sparse 1.3 and the two-tone bench uses it, but ngspice 45 has no `.noise` with KLU ("Noise simulation is not (yet) supported"): the small-signal bench stays on Sparse.
- Positions in `.ext`/`.res.ext` are Magic internal units: 0.005 um under the kit's magicrc (x = 28286 is 141.43 um).
- Magic's cifinput merges neighbouring cuts into one contact region (pc and mcon: `grow 85`/`95` then shrink in the tech file, so cuts at the minimum space 0.17/0.19 um merge; via1 at 0.17, via2 and via3 at 0.2), and `extresist` makes a contact region ONE node at its middle: a gate bar with its contacts in rows at minimum pitch becomes a single contact in the bar's middle, the bar's poly (48 ohm/sq) running to it from every finger. The gate-path cuts are drawn a little past the merge distance (licon 0.35, mcon 0.38, via1 0.35, via2/via3 0.45 um pitch: `mos.GATE_PITCH`, `lna_fb.SPREAD_PITCH`), so every cut is its own node.
- A continuous met2 strap fed through a via row (a strap on a MOS source bus) comes out of `extresist` as one end-to-end resistor, not a distributed line; `extresist tolerance 0.01` and `simplify off` change nothing.
- Supply paths of today's lna_fb (sources strapped by met2 bands into a column beside the device): the RC view reads more than squares by a fixed amount, nominal 0.039 ohm on MN's 0.459 (VSS, 8.4%) and 0.176 ohm on MP's 1.302 (VDD, 13.5%); at hrhc 0.727 against 0.666 and 2.100 against 1.850, at lrlc 0.305 against 0.285 and 0.919 against 0.812 (`supply_paths` in build/lna_fb/ext/<style>/lna_fb.rc.json of `make extract CELL=lna_fb FORM=short`, against build/lna_fb/squares.json). It sits in the contact and diffusion part: the metal part is 0.116 and 0.134 ohm by squares. Inside the 30% agreement, but past what `tests/test_rc_view.py` asks of its 1.5x bite (the RC view within +5% of squares): a listed miss (tests/listed_misses.yaml).
- Magic's drain/source-band lumping and the output capacitance: the layout draws drain met1 over the narrow drain band only, and the gate metal as combs over the gate strips, never over the drain bands; OUT's wiring capacitance in today's C-only view is 158 fF nominal, GN-OUT 25 fF and GP-OUT 23 fF (the Miller parts) (`per_net_f`/`pairs_f`, `c_only`, in build/lna_fb/ext/nom/lna_fb.rc.json of `make extract CELL=lna_fb FORM=short`).

## Gate resistance
- Magic 8.3's `extresist` hangs the gate terminal of a finger contacted at ONE end on one resistor of rs (W/2) / L: the terminal sits at the middle of the channel, the poly over the channel lumped at half its squares, where the distributed line fed along its width is worth 1/3; its own poly from the diffusion edge to the licon is not there. Today's lna_fb has two such resistors, 344.286 ohm = 48.2 x 2.5/0.35, on two of MNR's 5 um fingers (gate net BN; build/lna_fb/ext/nom/lna_fb.rcx_full.spice of `make extract CELL=lna_fb FORM=short`).
- A finger contacted at both ends (today's MN and MP): `extresist` hangs its gate terminal on a T, two resistors of rs (W/2 + s)/L to the two bars, s the poly from the diffusion edge to the bar's contacts (0.115 um here: the lump reads 1.046 x rs W/(4L) on MN, 1.064 on MP, `magic_lump_vs_half_finger` in build/lna_fb/gate_res.json). The T is exact at its ends; its terminal sits rs W/(4L) above the ends' mean where the distributed line sits rs W/(12 L) above it, so the RC view (and the post-layout benches) carry rs W/(6 L N) too much per device, as with one end (rs W/(2L) against W/(3L)): 1.51 ohm on MN's gate at hrhc (3.18 ohm as extracted against 1.67 ohm with the T's channel share replaced). `rc_reduce` folds these resistors into the mesh, so `gate_res.py` reads them in `rcx_full.spice`; route A takes out the channel's share of the T and keeps the stubs. With it, the RC view and squares on the GDS agree within 12% for GN and GP at every style (-5.4% to -11.7%; `diff` per style) (`make gate_res CELL=lna_fb FORM=short` → build/lna_fb/gate_res.json).
- The poly contact `pc` costs 152 ohm a cut nominal (252 at hrhc, 52 at lrlc). On today's MN (GN, nominal, squares 1.358 ohm) the poly over the channel is 0.660 ohm, the rest of the poly 0.297, the poly contacts 0.296; on MP (GP) 0.807, 0.404 and 0.364 of 1.691 ohm (`ohm_by_layer` in build/lna_fb/gate_res.json). In NF that is 0.028 dB per ohm of GN and 0.007 dB per ohm of GP, worst over the band at SS 125 C on the RC view (`make sensitivity CELL=lna_fb FORM=short` → build/lna_fb/sensitivity.json, `db_per_ohm`): about 0.05 dB for GN's 1.67 ohm at hrhc.

## netgen report phrases
netgen 1.5.321 with the kit's sky130A_setup.tcl, today's lna_fb against edited copies of its schematic: `python3 -m zaslimlna.signoff.lvs build/lna_fb/ext/nom/lna_fb.lvs.spice <copy of build/lna_fb/lna_fb.spice> lna_fb <out>.json` (each run 0.07-0.14 s as it prints; the same command `tests/test_gate_edges_signoff.py::test_lvs_mn_width_at_netgen_tolerance` runs at the whole-um widths). `zaslimlna/signoff/lvs.py` `judge` fails on each of these alone:
- Property error (the copy's XMN w = 445 against 440 extracted): the top cell's summary ends `Netlists match uniquely with property errors.`, then `sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:MN:` and ` w circuit1: 440   circuit2: 445   (delta=1.13%, cutoff=1%)`; the report ends `Final result: Circuits match uniquely.` then `Property errors were found.` and `The following cells had property errors:`. The last word is still "match uniquely": a gate that reads only the final result passes a wrong W. netgen compares the difference over the MEAN of the two values, 2|a - b| / (a + b), with the tolerance (not the difference over the schematic's value): against 440 extracted, w = 444.42 passes and 444.43 fails (the edge 440 x 1.005/0.995 = 444.422; over the schematic's value it would sit at 444.444, over the layout's at 444.4), 435.63 passes and 435.62 fails (edge 435.622), and the printed delta is that ratio (10/885 = 1.13% for 445, 10/875 = 1.14% for 435); w = 444 and 436 pass, 445 and 435 fail (tolerance {w 0.01} for the FETs in the setup file).
- Pin mismatch (an extra schematic pin EXTRA): `Netlists match uniquely with port errors.`, a pin row `(no matching pin)                          |EXTRA`, `Cell pin lists for lna_fb and lna_fb altered to match.`, `Final result: Top level cell failed pin matching.`; earlier, twice, `Cell lna_fb (1) disconnected node: EXTRA` (the copy's first line `.subckt lna_fb IN OUT VDD VSS EXTRA`, the same command; `lvs.py` also fails its port order).
- Kit devices are black boxes by design (the netlists carry no device models): `Circuit 1 cell sky130_fd_pr__nfet_01v8_lvt and Circuit 2 cell ... are black boxes.` and twice `Warning: Equate pins:  cell sky130_fd_pr__nfet_01v8_lvt is a placeholder, treated as a black box.`; on the console `Call to undefined subcircuit X` / `Creating placeholder cell definition.` (build/lna_fb/lvs.txt of `make lvs CELL=lna_fb FORM=short`). The same lines naming a cell that is not `sky130_fd_pr__*` mean an own cell went uncompared.
- The console prints the final result on two lines (`Final result: ` then `Circuits match uniquely.`); the report file on one. `lvs.py` judges the report and the console together.
- A clean report ends `Final result: Circuits match uniquely.` then a line `.` (build/lna_fb/lvs.txt).
- netgen pairs the top cell's pins by NAME: a `.subckt lna_fb OUT IN VDD VSS` line in the schematic (or in the extracted netlist) passes with "Cell pin lists are equivalent." and "Circuits match uniquely.", while the benches instantiate the cell by position. `lvs.py` therefore also holds the `.subckt` port order of the schematic and of the LVS, C-only and RC netlists of every style to `pins` in params/<cell>.yaml (`make lvs` passes them all); a swap fails with `port order: <file>: `.subckt lna_fb OUT IN VDD VSS` against params/lna_fb.yaml pins IN OUT VDD VSS`, a missing or garbled netlist with `port order: <file>: no such netlist` / `no `.subckt lna_fb` line` / `unreadable port list ...` (`tests/test_lvs_alone.py`). Magic takes the extracted netlist's port order from the schematic (`readspice`), so a swap in the template reaches every view and only this check sees it.
- Pin labels swapped in the GDS (IN on OUT's net and back): `Netlists match uniquely.`, then the pin table `IN |OUT **Mismatch**`, `OUT |IN **Mismatch**`, `Cell pin lists for lna_fb and lna_fb altered to match.`, `Final result: Top level cell failed pin matching.` (`tests/test_lvs_alone.py`).

## LVS alone: sizes just past netgen's tolerance
The kit's sky130A_setup.tcl gives every class the same tolerance, read by `lvs.netgen_tolerance` (`tests/test_lvs_alone.py`): MOSFETs `property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` (line 183, the `(MOS) transistors` block), res_high_po `tolerance {l 0.01} {w 0.01}` (line 54, `Resistors (except metal)`), MiM `tolerance {l 0.01} {w 0.01}` (line 311, `MiM capacitors`); the circuit2 lines repeat them (`grep -n tolerance $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`). netgen adds W over parallel fingers (`parallel {w add}`) and drops nf, so one finger's W is a fraction of a per cent of a many-finger device: the damage moves a device's total W (all fingers, one 5 nm step per finger: MNR's nf 4 moves in 20 nm steps). Parallel devices merge only at the same L (`parallel {l critical}`): one finger at another L stays apart, and netgen reports its L and the W the merged rest lacks (`l circuit1: 0.355 circuit2: 0.35`, `w circuit1: 5 circuit2: 20`). Resistors in series add L (`series {l add}`), so a single-instance resistor shows its own L.
On today's lna_fb (moves upward, the smallest drawable step past, the largest inside; netgen's delta 2|a - b| / (a + b)): MNR W 20 -> 20.22 fails (1.09%), 20.2 passes (0.995%); MNR L 0.35 -> 0.355 fails (1.42%), and one 5 nm step is already past, so the inside twin is a netlist edit, 0.353 (0.85%); RF (res_high_po_2p85) L 4.02 -> 4.065 fails (1.11%), 4.06 passes (0.99%); CBYP (MiM) W 39 -> 39.395 fails (1.01%), 39.39 passes (0.995%). The moves and deltas are `moves()` of tests/lvs_damage.py on params/lna_fb.yaml and the kit's setup file (`cd tests && python3 -c "import lvs_damage as D; from zaslimlna import cellparams, kit; print(D.moves(cellparams.load('lna_fb'), kit.netgen_setup(kit.pdk_root())))"`); `tests/test_lvs_alone.py` draws each, holds that it passes Magic DRC, the KLayout deck and the ring check, and that netgen fails the move past and passes its twin inside.
- The one-end MOS row put its gate contacts at the gate's centre without snapping: at L = 0.355 (an odd number of grid steps) the cut's edges fell on half steps and the GDS wrote a 0.165 um cut (licon.1 in Magic, licon.3 in KLayout). `mos._row` snaps them; `tests/test_lvs_alone.py` holds the L = 0.355 damage DRC-clean.

## Second routes
- ngspice 45 `.sp` needs at least two port sources (it stops with "Only one RF Port is found"). A port is `V... n+ n- dc 0 ac 1 portnum K z0 R`: in `.ac` it is an EMF behind R (a matched 50 ohm load reads 0.5), and in `.noise` that R makes no noise (a port driving a 50 ohm resistor gives only the resistor's noise). The second route's port 2 terminates a separate 50 ohm resistor, so the LNA's output keeps the bench's 200 fF alone: a port on OUT would load it with 50 ohm and move S11 through the feedback. On today's lna_fb at TT 27 C the `.sp` S11 and the scikit-rf S11 of Zin agree within 5e-5 dB at every band point, pre and post (`make second_route CELL=lna_fb FORM=short` → build/lna_fb/second_route-short.md).
- `R... noisy=0` makes a resistor noiseless in `.noise` (ngspice 45): the second NF route uses it on the source resistor (benches/bench_second_noise.spice.j2).
- Multitone `.tran` for gain: tones with phase offsets start at t = 0 with a net DC step, which rings out of the input coupling networks as a slow ramp that leaks into the low bins of a short record. Zero-phase sines (each starts at 0) leave no step: with them and 20 ns of settling (`gain_settle` in benches/second_route.yaml) every band tone of today's lna_fb agrees with `.ac` within 0.040 dB pre and 0.033 dB post at TT 27 C (`band max |delta|` in build/lna_fb/second_route-short.md of `make second_route CELL=lna_fb FORM=short`).
- The IIP3 of one two-tone point drifts with the power. Today's lna_fb at TT 27 C, pre layout: -2.78 dBm extrapolated from -45 dBm, -3.17 from -35, -3.56 from -30 (the bench's point); the IM3 slope from -45 to -35 dBm is 3.08 (3.11 post), fifth-order terms setting in (`make second_route CELL=lna_fb FORM=short` → build/lna_fb/second-short/pre.json `iip3`, build/lna_fb/second_route-short.md).

## Rivals and device data
- The kit's tt, ss and ff sections all load the nominal resistor and capacitor parameters (`sky130.lib.spice`: `.include continuous/parameters_res_nom.spice`, `parameters_cap_nom.spice` in each; `grep -n "^\.lib\|parameters_res\|parameters_cap" $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`); poly-resistor spread lives in the ll/hh/hl/lh sections only. The binding corners move no resistor: RREF (current), a shunt termination (match) and a load resistor (gain) are held at nominal by every corner this table names.
- The kit's pfet_01v8_lvt has almost no overlap capacitance: the gm/Id tables' overlaps cgso + cgdo + cgbo (BSIM4's operating-point values, `cgov_f_um`) are 0.040 fF/um of width on pfet_01v8_lvt against 0.50 fF/um on nfet_01v8_lvt at L = 0.35 um, typical 27 C, half of each at the drain (`make devices FORM=full` → params/devices/{p,n}fet_01v8_lvt_0p35_tt27.csv): in a complementary stage the Miller capacitance is the NMOS's. The tables carry no junction column; lna_cs's sizing holds its per-um drain constants in params/sizing/lna_cs.yaml.
- The lvt PMOS's threshold nearly vanishes at FF 125 C: at L = 0.35 um it conducts 2.5 uA at Vsg = 0 for W = 10 um, and its gm/Id reaches at most 19.7 S/A, at the bottom of the sweep (Vsg = -0.3 V), so gm/Id = 20 is out of reach there (params/devices/pfet_01v8_lvt_0p35_ff125.csv of `make devices FORM=full`; the sweep starts at `vgs_lo_v: -0.3` in benches/devices.yaml for it). A diode-connected PMOS that sets an output DC level there leaves its mirror partner at the edge of saturation.

## Single-device noise and gm/Id benches
- ngspice 45 resistor temperature for noise: `dtemp=D` (kelvin above the circuit temperature) is honoured exactly; `temp=T` on the instance gives the noise of T + 27 C whatever `option temp` is. `ngspice -b` on a deck of `R1 a 0 50 temp=125`, a 1 Tohm feed from an AC source and `noise v(a) V1 lin 2 1e6 2e6` at `option temp=27` prints onoise^2 / (4 k 50) = 425.15 K; with `dtemp=98` instead 398.15 K. The flow uses `dtemp` (`tests/test_noise.py::test_two_pad_cascade_matches_friis` holds a hot pad by it).
- BSIM4 `.noise` per-device contributions of a kit FET: `onoise.m.xm1.m<model>.id` (channel thermal), `.1overf`, `.rd`, `.rs`, `.rbpb`... (rbodymod = 1 body resistors), `.igs`/`.igd`/`.igb`; all densities (V/sqrt(Hz)), summed in squares. Both nfet_01v8_lvt and pfet_01v8_lvt use tnoimod = 1 in every bin; the flicker exponent EF is 1.2 (nfet) and 0.88 (pfet) (`grep -n "^\.model [np]lowvt_model\|tnoimod\| ef = " $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`: 40 nlowvt_model and 42 plowvt_model bins).
- The kit pfet's drain noise in moderate and weak inversion is about q Id, half the shot noise 2 q Id that the long-channel floor gamma_gm = n/2 assumes: at gm/Id = 20 and 27 C its gamma_gm is 0.50-0.52 (Sid 0.51-0.54 x 2 q Id; 0.44 at -40 C, 0.62-0.67 at 125 C). The nfet's gamma_gm is 1.50 there, 1.55 x 2 q Id (`make gamma FORM=full` → params/devices/gamma.yaml, every section and both lengths; Sid / (2 q Id) = 2 gamma_gm (gm/Id) kT/q).
- `save <@device params>` alone drops node voltages and the noise vectors (`onoise_spectrum` "invalid"): write `save all @m...[gm] ...`.
- `meas dc X when vec=val fall=last` on a vector made by `let` in the DC plot works; a failed meas leaves a preset `let X = 999` alone (test it with `if X < 900`). After `op`/`noise` the current plot changes: keep the DC plot name (`set dcplot = $curplot`) and `setplot $dcplot` before the next meas.
- BSIM4's `@m[gm]`, `[gds]` are intrinsic (inside the source/drain resistances, rdsmod): finite differences of the terminal current give a little less.

## Monte Carlo
- ngspice 45 `mc_source` reloads the circuit and with it the deck's options: a temperature set in `.control` (`option temp=125`) falls back to 27 C after it; benches/bench_mc.spice.j2 sets the temperature again after every `mc_source`.
- `setseed N` then `mc_source` draws a repeatable sample (`tests/test_mc_repeat.py` runs a seed twice and holds the two equal); `reset` after `mc_source` throws the draw away (every sample equal), so the bench does not reset. The model load is paid once per run, not per sample.
- The kit's Vth mismatch of nfet_01v8_lvt: `delvto` gets sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt (5.456e-3 V um, line 64 of combined/continuous/models_global.spice) x mismatch_factor x AGAUSS(0,1,1) / sqrt(l w mult) (models_fet.spice): Pelgrom with A_VT = 5.5 mV um on the total width under `ngbehavior=hsa`. Today's MN (440 x 0.35 um): 5.456 / sqrt(440 x 0.35) = 0.44 mV; MNR (20 x 0.35 um): 2.06 mV. An extracted layout has one instance per finger, each with its own draw: the same spread in total. `tests/test_mc_repeat.py` reads these parameters from the kit.
- Each `mc_source` builds a new circuit and keeps the previous one, with every plot: on the RC view the resident memory grows by the circuit each sample until the kernel kills the run. `destroy all` and `remcirc` at the end of each sample (benches/bench_mc.spice.j2) hold it flat with the same numbers.
- The supply current's mismatch spread is the bias reference's, not the large core's: with MN copied from the reference diode MNR (20 x 0.35 um, k = 22) the Pelgrom estimate of zaslimlna/sizing/lna_fb.py is 2.18% one sigma at FF 125 C, 2.09% of it from MNR's Vth alone (MN's 0.51%, RREF's 0.38%), and the fixed-seed Monte Carlo reads 1.88% pre layout and 1.39% on the RC view there (ff_mm, 30 samples) (`make mc signoff CELL=lna_fb FORM=full` → reports/lna_fb/sizing.md, "Current mismatch: Pelgrom against the Monte Carlo").

## Two-tone convergence
- The IM3 products of the two-tone bench sit about 50 dB under its tones at -30 dBm: on today's lna_fb at SS -40 C on the RC view, 0.268 and 0.278 mV against an 81.7 mV fundamental at the output, 49.4 to 49.7 dB (the bench tightened to reltol 1e-6: `make signoff CELL=lna_fb FORM=short` makes it, build/lna_fb/two_tone_tight.json, `a_fund_v`, `a_im3_lo_v`, `a_im3_hi_v`). With ngspice's default reltol (1e-3) Newton's error is of their size: on the lna_fb layout before the split-gate design it split the lower and upper products 2.82 dB at SS -40 C on the RC view, against 0.30 dB with the bench's reltol 1e-5 and 200 ns settling (`make two_tone_study` → reports/lna_fb/two_tone_study.md, run at commit 7e9622b). That report gives each setting's effect at that pair: reltol, trtol (a reltol tight enough makes the solver take steps between the tstep grid points, and `linearize` then interpolates the record), the step, and the settling time, whose effect on the split swings at the 10 MHz tone spacing while the mean of the two sides holds. On today's lna_fb the tightened run splits the two products 0.34 dB (`split_db` in the same file), and `tests/test_two_tone_convergence.py` holds the bench's two IM3 products within 0.5 dB and its IIP3 within 0.1 dB of the tightened run.
