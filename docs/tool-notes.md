# Tool facts found while building the lna_fb spine (issue 2)
Additions to `../shared/kit-notes.md`, measured here.
- ngspice `.control`: `wrdata op_$t.txt` reads a variable `t.txt`; write `op_{$t}.txt`. After `reset` in a loop the noise plots are not always `noise1`/`noise2`: right after `noise`, `setplot previous` is the spectral-density plot.
- ngspice `option temp=$t` must come AFTER `reset` (reset restores the deck's options).
- PyYAML reads `1.0e9` as a string (YAML 1.1 wants `1.0e+9`); `zaslimlna/yamlio.py` loads with a YAML 1.2 float resolver.
- The KLayout `sky130A_mr.drc` has no licon-to-gate spacing rule (Magic's licon.11); a contact moved toward a gate is caught by KLayout only once it touches the poly (licon.5).
- Schematic FETs without ad/as/pd/ps have no junction caps in ngspice; the extracted netlist has them. On lna_fb at TT, 0.9 GHz (pre 17.3 dB gain / -12.1 dB S11, post 16.0 / -9.7): the extracted devices alone (wiring caps stripped) give 16.9 / -11.2, so junctions cost about 0.4 dB gain and 1 dB S11, the wiring caps (IN-VSS 155 fF under the CIN bottom plate, ~80 fF on OUT, ~60 fF on G) the rest.
- Magic's sky130A tech file orders the MiM planes (cap1, cap2) after every metal in its extraction `planeorder`, so its met4-over-met3 overlap capacitance is never shielded by capm: over each cap_mim_m3_1 it adds the plate overlap between the MiM's own two plates (84.03 aF/um2 nominal, 191 at hrhc, 57.6 at lrlc) on top of the device. On lna_fb (`make plates CELL=lna_fb FORM=short`, build/lna_fb/ext/<style>/lna_fb.plates.json) that was 0.971 pF IN-GN, 0.236 pF GN-GP, 0.207 pF VDD-VSS nominal; 2.207 / 0.537 / 0.471 pF at hrhc; 0.666 / 0.162 / 0.142 pF at lrlc (not harmless: it sat in parallel with CIN, CP and CBYP as if it were more capacitor). The flow now extracts with a copy of the tech file whose planeorder puts cap1 right above metal3 and cap2 right above metal4 (`zaslimlna/signoff/stacked_tech.py`); Magic then shields the plates and no other pair moves by more than 2 fF (mim_plates.py fails if one does). The Magic route (kit minus stacked) and the area route (met4 over capm x the plate value) agree to 0.01% on every pair.
- Magic tech `extract` resistances are milliohm (per square / per cut); `(hrlc)` has the same R values as `(hrhc)` and `(lrhc)` as `(lrlc)` (the second letter is C). licon costs 185 ohm/cut on n-diff, 585 on p-diff (nominal); via1 is 4.5 nominal but 15 ohm/cut at hrhc.
- Squares count (`zaslimlna.signoff.squares`) on lna_fb: VSS 20.9 ohm nominal, 18.9 of it in the 0.41 um met1 substrate ring (hand count on its centre line: short leg 22.7 ohm in parallel with 118 ohm the long way = 19.1); VDD 7.8 ohm, of which 1.5 (5.0 at hrhc) in the only 3 via1 cuts from the n-ring to the 1 um VDD riser.

## RC extraction (issue 5)
- Magic 8.3.629's `extresist` moves coupling capacitance to ground: each net's coupling caps are added to its capacitance to the substrate before that is spread over the net's subnodes (resis/ResReadExt.c; RTimothyEdwards/magic issue 550). `ext2spice extresist on` then drops the coupling caps of a net whose node was replaced (`killnode`) and keeps, on top of the lumped share, those of a net whose node kept its name. On lna_fb: the 0.84 pF IN-G plate coupling came out as IN-to-ground (S11!), OUT's total rose from 98 to 171 fF. `zaslimlna/signoff/rc_restore.py` keeps Magic's resistor network and per-subnode shares and rebuilds the capacitances from the same run's `.ext` (`node` substrate caps, `cap` couplings); `tests/test_rc_view.py` holds it within 10% per net and per pair of the C-only view, and checks that the same comparison rejects Magic's netlist as written.
- `extresist` on a ring of p+ substrate taps: it makes the pwell inside the ring one tile row of nodes (4.4 kohm/sq across a 100 um tall tile gives 15 ohm links sideways and none up/down) and joins the tap contacts of the ring's bottom side to those of its top side through it: ~2.5 ohm across lna_fb, where the substrate path is kohm. It took the NMOS source-to-VSS resistance from 21.2 to 16.4 ohm. `extresist skip pwell` removes it (21.24 ohm, against 21.26 ohm with the p+ tap ring deleted from a scratch copy and 20.9 ohm by squares.py). A comma list (`skip pwell,psd`) is silently ignored.
- `extract do resistance` alone (no `ext2sim`/`extresist all`) extracts only the nets over its default tolerance: lna_fb's gate net G was left lumped. `extresist tolerance 1; extresist all` after `ext2sim labels on; ext2sim` takes every net.
- A net label without a pin (text on the `.label` datatype only) names an internal net for Magic without making it a port: G's subnodes read `G.n12` instead of `a_21073_261.n12`, and LVS is unchanged.
- Magic's RC netlist of lna_fb: ~8,600 nodes, 13,000 resistors; a 10,000-step .tran takes minutes (Sparse 1.3 factor time). `rc_reduce.py` eliminates internal nodes of degree <= 20 and time constant <= 1 ps (exact at DC): 440 nodes, 3,400 resistors. With couplings spread over many node pairs the matrix filled in (27 s per 2,000 steps); lumped whole at one node pair each, 4 s. `.option klu` roughly halves the .tran factor time again, but ngspice 45 has no `.noise` with KLU ("Noise simulation is not (yet) supported"): the small-signal deck stays on Sparse.
- `.end` inside an `.include`d file does not end the including deck in ngspice 45: the benches include the extracted netlist by absolute path, as written.
- Extraction-style positions in `.ext`/`.res.ext` are Magic internal units (0.005 um here: x = 28286 is 141.43 um).

## Single-device noise and gm/Id benches (issue 6)
- ngspice 45 resistor temperature for noise: `dtemp=D` (kelvin above the circuit temperature) is honoured exactly; `temp=T` gave the noise of T + 27 C whatever `option temp` was (a 6 dB pad at `temp=125` behaved as 425 K). Use `dtemp`.
- BSIM4 `.noise` per-device contributions of a kit FET: `onoise.m.xm1.m<model>.id` (channel thermal), `.1overf`, `.rd`, `.rs`, `.rbpb`... (rbodymod = 1 body resistors), `.igs`/`.igd`/`.igb`; all densities (V/sqrt(Hz)), summed in squares. The nfet_01v8_lvt uses tnoimod = 0 (charge-based), the pfet_01v8_lvt tnoimod = 1; flicker exponent EF = 1.2 (nfet).
- The kit pfet's drain noise in moderate and weak inversion is about q Id, half the shot noise 2 q Id that the long-channel floor gamma_gm = n/2 assumes: gamma_gm 0.44-0.50 at gm/Id = 20. The nfet's is about 1.5 x 2 q Id there.
- `save <@device params>` alone drops node voltages and the noise vectors (`onoise_spectrum` "invalid"): write `save all @m...[gm] ...`.
- `meas dc X when vec=val fall=last` on a vector made by `let` in the DC plot works; a failed meas leaves a preset `let X = 999` alone (test it with `if X < 900`). After `op`/`noise` the current plot changes: keep the DC plot name (`set dcplot = $curplot`) and `setplot $dcplot` before the next meas. After `noise`, `setplot previous` is the spectral-density plot.
- BSIM4's `@m[gm]`, `[gds]` are intrinsic (inside the source/drain resistances, rdsmod): finite differences of the terminal current give 1-1.5% less at W = 10 um, L = 0.35 um.
- The FF pfet_01v8_lvt at 125 C conducts at Vsg = 0 (2.5 uA at W = 10 um): a gm/Id sweep must start below zero (here -0.3 V) to contain the subthreshold peak, which is 19.7 S/A there (gm/Id = 20 unreachable).

## lna_fb redesign (issue 7)
- Magic's `extresist` lumps a continuous met2 strap that is fed through a via row (the strap on a MOS source bus) into one end-to-end resistor: on MP's 28 um source bus it gave 2.41 ohm where the distributed strap is ~0.7 (VDD path 3.87 against the squares count's 2.77; VSS 0.90 against 0.47). `extresist tolerance 0.01` and `simplify off` change nothing. Drawn instead as a wide met1 bus (MP) or as separate via1/via2 pads every 2 um (MN's sources up into the VSS band), the two routes agree within 4% at every RC corner.
- The sky130 FET subcircuits default to ad = as = pd = ps = 0: a pre-layout netlist without them has no drain junction capacitance at all (on lna_fb ~130 fF at OUT, the output pole moved from 1.4 to ~1.0 GHz after extraction). netlists/lna_fb.spice.j2 gives them from the finger geometry (half of each shared 0.28 um strip per finger, as Magic splits it); netgen's sky130 setup does not compare them.
- res_high_po: the subcircuit's end and voltage terms make rcon + l * rsheet 5-25% off the simulated R (0p35 at l = 6.23 um: 7520 against 7162 ohm); the sizing reads simulated R(l) tables (params/devices/res_high_po_*).
- Gate resistance: 5 um poly fingers contacted at one end (48 ohm/sq) plus the end-fed met1 gate buses cost ~0.25 dB of NF on the RC view at 27 C (noise of the GN net's resistors, 0.15 of the source's share); met2 straps on the gate buses halve the bus part.

## Gate resistance
- Magic 8.3's `extresist` hangs each MOS gate terminal on ONE resistor of rs * (W/2) / L (344.286 ohm = 48.2 x 2.5/0.35 on lna_fb's 5 um nominal fingers; a few row-end fingers a little more): the terminal sits at the middle of the channel, the poly over the channel lumped at half its squares, where the distributed line fed along its width is worth 1/3. Its own poly from the diffusion edge to the licon is not there. `rc_reduce` folds these resistors into the mesh (the reduced view's gate terminals have degree 7-17), so `gate_res.py` reads them in `rcx_full.spice`. With the lump replaced by rs W/(3 L N), the RC view and squares on the GDS agree within 8% for GN and GP at every style; left in, the RC view reads 1.5x the channel part too high.
- On lna_fb (nominal) the poly contact `pc` costs 152 ohm a cut (252 at hrhc), one per finger: 2.1 ohm of MN's 9 ohm, as much as the end-fed met1 bus; the poly over the channel 3.2 ohm.

## netgen report phrases (issue 8)
netgen 1.5.321 with the kit's sky130A_setup.tcl, lna_fb against copies of its schematic (runs in ~0.1 s); `zaslimlna/signoff/lvs.py` `judge` fails on each of these alone:
- Property error (XMN w = 364 against 360 extracted): the top cell's summary ends `Netlists match uniquely with property errors.`, then `sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:MN:` and ` w circuit1: 360   circuit2: 364   (delta=1.1%, cutoff=1%)`; the report ends `Final result: Circuits match uniquely.` then `Property errors were found.` and `The following cells had property errors:`. The last word is still "match uniquely": a gate that reads only the final result passes a wrong W. netgen compares the difference over the MEAN of the two values, 2|a - b| / (a + b), with the tolerance (not the difference over the schematic's value): against 360 extracted, w = 363.61 passes and 363.62 fails (the edge 360 x 1.005/0.995 = 363.618; over the schematic's value it would sit at 363.636, over the layout's at 363.6), 356.42 passes and 356.41 fails (edge 356.418), and the printed delta is that ratio (4/362 = 1.10% for 364, 4/358 = 1.12% for 356); w = 363 and 357 pass, 364 and 356 fail (tolerance {w 0.01} for the FETs in the setup file).
- Pin mismatch (an extra schematic pin EXTRA): `Netlists match uniquely with port errors.`, a pin row `(no matching pin)                          |EXTRA`, `Cell pin lists for lna_fb and lna_fb altered to match.`, `Final result: Top level cell failed pin matching.`; earlier, twice, `Cell lna_fb (1) disconnected node: EXTRA`.
- Kit devices are black boxes by design (the netlists carry no device models): `Circuit 1 cell sky130_fd_pr__nfet_01v8_lvt and Circuit 2 cell ... are black boxes.` and twice `Warning: Equate pins:  cell sky130_fd_pr__nfet_01v8_lvt is a placeholder, treated as a black box.`; on the console `Call to undefined subcircuit X` / `Creating placeholder cell definition.`. The same lines naming a cell that is not `sky130_fd_pr__*` mean an own cell went uncompared.
- The console prints the final result on two lines (`Final result: ` then `Circuits match uniquely.`); the report file on one. `lvs.py` judges the report and the console together.
- A clean report ends `Final result: Circuits match uniquely.` then a line `.`.
- netgen pairs the top cell's pins by NAME: a `.subckt lna_fb OUT IN VDD VSS` line in the schematic (or in the extracted netlist) passes with "Cell pin lists are equivalent." and "Circuits match uniquely.", while the benches instantiate the cell by position. `lvs.py` therefore also holds the `.subckt` port order of the schematic and of the LVS, C-only and RC netlists of every style to `pins` in params/<cell>.yaml (`make lvs` passes them all); a swap fails with `port order: <file>: `.subckt lna_fb OUT IN VDD VSS` against params/lna_fb.yaml pins IN OUT VDD VSS`, a missing or garbled netlist with `port order: <file>: no such netlist` / `no `.subckt lna_fb` line` / `unreadable port list ...`. Magic takes the extracted netlist's port order from the schematic (`readspice`), so a swap in the template reaches every view and only this check sees it.
- Pin labels swapped in the GDS (IN on OUT's net and back): `Netlists match uniquely.`, then the pin table `IN |OUT **Mismatch**`, `OUT |IN **Mismatch**`, `Cell pin lists for lna_fb and lna_fb altered to match.`, `Final result: Top level cell failed pin matching.`

## LVS alone: sizes just past netgen's tolerance
The kit's sky130A_setup.tcl gives every class the same tolerance, read by `lvs.netgen_tolerance` (`tests/test_lvs_alone.py`): MOSFETs `property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` (line 183, the `(MOS) transistors` block), res_high_po `tolerance {l 0.01} {w 0.01}` (line 54, `Resistors (except metal)`), MiM `tolerance {l 0.01} {w 0.01}` (line 311, `MiM capacitors`); the circuit2 lines repeat them. netgen adds W over parallel fingers (`parallel {w add}`) and drops nf, so one finger's W is a fraction of a per cent of a many-finger device: the damage moves a device's total W (all fingers, one 5 nm step per finger: MNR's nf 4 moves in 20 nm steps). Parallel devices merge only at the same L (`parallel {l critical}`): one finger at another L stays apart, and netgen reports its L and the W the merged rest lacks (`l circuit1: 0.355 circuit2: 0.35`, `w circuit1: 5 circuit2: 20`). Resistors in series add L (`series {l add}`), so a single-instance resistor shows its own L.
On lna_fb (moves upward, the smallest drawable step past, the largest inside): MNR W 20 -> 20.22 fails (`w circuit1: 20.22 circuit2: 20 (delta=1.09%, cutoff=1%)`), 20.2 passes (0.995%); MNR L 0.35 -> 0.355 fails (`l circuit1: 0.355 circuit2: 0.35 (delta=1.42%, cutoff=1%)`), and one 5 nm step is already past, so the inside twin is a netlist edit, 0.353 (0.85%); RF (res_high_po_2p85) L 4.02 -> 4.065 fails (`delta=1.11%`), 4.06 passes (0.99%); CBYP (MiM) W 39 -> 39.395 fails (`delta=1.01%`), 39.39 passes (0.995%). Each damaged layout passes Magic DRC, the KLayout deck and the ring check.
- The one-end MOS row put its gate contacts at the gate's centre without snapping: at L = 0.355 (an odd number of grid steps) the cut's edges fell on half steps and the GDS wrote a 0.165 um cut (licon.1 in Magic, licon.3 in KLayout). `mos._row` snaps them now; at L = 0.35 the layout is unchanged (KLayout's LayoutDiff of the GDS: identical).

## Second routes (issue 8)
- ngspice 45 `.sp` needs at least two port sources ("Only one RF Port is found, we need at least two!"). A port is `V... n+ n- dc 0 ac 1 portnum K z0 R`: in `.ac` it is an EMF behind R (a matched 50 ohm load reads 0.5), and in `.noise` that R makes no noise (a port driving a 50 ohm resistor gives only the resistor's noise). The second route's port 2 terminates a separate 50 ohm resistor, so the LNA's output keeps the bench's 200 fF alone: on lna_fb a port on OUT would load it with 50 ohm and move S11 through the feedback. `.sp` S11 and the scikit-rf S11 of Zin agree to 1e-5 dB.
- `R... noisy=0` makes a resistor noiseless in `.noise` (ngspice 45): the second NF route uses it on the source resistor.
- A deck run by hand outside the flow's run folder lacks the kit's `.spiceinit` (`set ngbehavior=hsa`: W is the total width of nf fingers): lna_fb's current read 2.389 mA instead of 2.373 pre layout. `zaslimlna/ngspice.py` copies it beside every deck.
- Multitone `.tran` for gain: tones with phase offsets start at t = 0 with a net DC step (7 tones at -50 dBm, 4.5 mV), which rings out of the input coupling networks as a slow ramp; over a 10 ns record the ramp leaks into the low bins and read the 300 MHz gain 0.12 dB low. Zero-phase sines (each starts at 0) leave no step: after 20 ns every tone agrees with `.ac` within 0.02 dB (within 0.03 after 10 ns).
- lna_fb's IIP3 at TT 27 C from one two-tone point drifts with the power: -2.87 dBm extrapolated from -45 dBm, -2.95 from -35, -3.19 from -30 (the bench's point), -3.80 from -25; the IM3 slope is 3.01 from -45 to -35 dBm and 3.22 from -30 to -25 (fifth-order terms). 880/920 MHz tones at a 25 ps step read the -45 dBm IM3 with a slope of 2.87 (the numerical floor of a short record); 895/905 MHz at 25 ps, as the bench, hold 3.01-3.03.

## Rivals (issue 9)
- The kit's tt, ss and ff sections all load the nominal resistor and capacitor parameters (`sky130.lib.spice`: parameters_res_nom, parameters_cap_nom); poly-resistor spread lives in the ll/hh/hl/lh sections only. The binding corners move no resistor: RREF (current), a shunt termination (match) and a load resistor (gain) are held at nominal by every corner this table names.
- The kit's pfet_01v8_lvt has almost no gate-drain overlap capacitance (about 0.02 fF/um of width against 0.26 fF/um for nfet_01v8_lvt, from an AC probe at the kit's models): in a complementary stage the Miller capacitance is the NMOS's. The gm/Id tables carry no Cgd or junction columns; lna_cs's sizing holds the measured per-um constants in params/sizing/lna_cs.yaml.
- The lvt PMOS's threshold nearly vanishes at FF 125 C (|Vgs| 0.37 V at a moderate density, 2.5 uA at Vsg = 0 for W = 10 um): a diode-connected PMOS that sets an output DC level there leaves its mirror partner at the edge of saturation.

## Monte Carlo (issue 10)
- ngspice 45 `mc_source` reloads the circuit and with it the deck's options: a temperature set in `.control` (`option temp=125`) falls back to 27 C after it. lna_fb's supply current at SS 125 C read 2.156 mA after `mc_source` (the 27 C figure) against 2.405 before; set the temperature again after every `mc_source`.
- `setseed N` then `mc_source` draws a repeatable sample (seed N twice gives the same 2.570 mA); `reset` after `mc_source` threw the draw away (every sample equal). A sample costs about 0.1 s of re-parse on top of its analyses: the model load is paid once.
- The kit's Vth mismatch of nfet_01v8_lvt: `delvto` gets sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt (5.456e-3 V um, combined/continuous/models_global.spice) x mismatch_factor x AGAUSS(0,1,1) / sqrt(l w mult): Pelgrom with A_VT = 5.5 mV um on the total width under `ngbehavior=hsa`. lna_fb's 360 x 0.35 um input device: 0.49 mV. An extracted layout has one instance per finger, each with its own draw: the same spread in total.
- Each `mc_source` builds a new circuit and keeps the previous one, with every plot: on lna_fb's RC view the resident memory grew about 0.5 GB a sample (9.4 GB after 18 samples; two 30-sample runs side by side were killed by the kernel). `destroy all` and `remcirc` at the end of each sample hold it at 0.7 GB with the same numbers.
- The supply current's mismatch spread is the bias reference's, not the large core's: with the old PMOS mirror (10-20 um devices and res_high_po RREF) about 4% one sigma on lna_fb; with MN copied from the reference diode MNR (20 x 0.35 um, k = 22) 1.9% at ff_mm 125 C (30 samples; the Pelgrom estimate of zaslimlna/sizing/lna_fb.py 2.2%, four fifths of it MNR's Vth).

## Two-tone convergence
- The IM3 products of the two-tone bench sit about 55 dB under its tones at -30 dBm; with ngspice's default reltol (1e-3) Newton's error is of their size, and it split the lower and upper products 2.7 dB on lna_fb's RC view at SS -40 C. `reports/lna_fb/two_tone_study.md` (`make two_tone_study`, variants in `benches/two_tone_study.yaml`) gives each setting's effect at that pair: reltol, trtol (a reltol tight enough makes the solver take steps between the tstep grid points, and `linearize` then interpolates the record), the step, and the settling time, whose effect on the split swings at the 10 MHz tone spacing while the mean of the two sides holds.

## lna_fb split-gate layout
- Magic's cifinput merges neighbouring cuts into one contact region (pc and mcon: `grow 85`/`95` then shrink, so cuts at the minimum space 0.17/0.19 um merge; via1 at 0.17, via2 and via3 at 0.2), and `extresist` makes a contact region ONE node at its middle. A gate bar with its contacts in rows at minimum pitch became a single contact in the bar's middle, the bar's poly (48 ohm/sq) running to it from every finger: the RC view read 12.3 ohm for MN's gate path where squares on the GDS read 1.3. With the gate-path cuts a little past the merge distance (licon 0.35, mcon 0.38, via1 0.35, via2/via3 0.45 um pitch: `mos.GATE_PITCH`, `lna_fb.SPREAD_PITCH`) every cut is its own node and the two routes agree within 16% at every style.
- A finger contacted at both ends: `extresist` hangs its gate terminal on a T, two resistors of rs (W/2 + s)/L to the two bars, s the poly from the diffusion edge to the bar's contacts (0.115 um here: the lump read 1.046 x rs W/(4L)). The T is exact at its ends; its terminal sits rs W/(4L) above the ends' mean where the distributed line sits rs W/(12 L) above it, so the RC view (and the post-layout benches) carry rs W/(6 L N) too much per device, as with one end (rs W/(2L) against W/(3L)): 1.5 ohm on MN's gate at hrhc. `gate_res.py` route A takes out the channel's share of the T and keeps the stubs.
- KLayout `capm.2b` sizes every capm by 0.14 um and flags two such plates closer than 1.2 um unless met3 covers the gap, whatever the nets: two MiMs on one shared met3 plate at capm.2a (0.84 um) need met3 over the whole corner zone of the gap, out to 1.2 um past the end of the shorter plate. Where that met3 would come within capm.11 (Magic: 1.34 um) of another plate's capm, set the two capm 1.48 um apart instead (lna_fb: CF under CP, beside CBYP).
- Magic's full deck checks latch-up spacing (`LU.2`: every n-diffusion within 15 um of a p+ tap); the KLayout deck has no such rule. A device block 30 um from the substrate ring needs a tap strip of its own (lna_fb: a p+ strip under MN's VSS column).
- Supply paths on the two-ended devices (sources strapped by met2 bands into a column beside the device): the RC view reads more than squares by a fixed amount, 0.036 ohm on MN's 0.47 (VSS, nominal) and 0.18 ohm on MP's 1.30 (VDD), nearly all of it in the contact/diffusion part (the metal part is 0.12-0.13 ohm by squares); spacing the S/D cuts past the cifinput merge distance changes nothing. With the metal this low the offset is 8% and 14%: inside the 30% agreement, but past what `tests/test_rc_view.py` asks of its 1.5x bite (the RC view within +5% of squares).
- Magic's drain/source-band lumping and the output capacitance: met1 drain strips beside the source strips the whole finger long, and gate metal over the drain bands, were most of OUT's wiring capacitance (260 fF); drain met1 over the narrow drain band only and the gate islands as combs over the gate strips took it to 158 fF (GN-OUT 46 -> 25 fF, the Miller part).
