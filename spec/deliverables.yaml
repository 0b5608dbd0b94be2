# What the specification asks to be built, as data: one entry for each row, cell, view, bench,
# proof and fault of it, with the section of the specification it comes from. The one list
# (`python -m zaslimlna.unmet`, printed by `make check` and as CI's last lines) prints every
# entry not yet built; it is empty only when every entry is built and every binding row of the
# delivered LNA is met.
#
# An entry is built when BOTH hold, looked up by zaslimlna/deliverables.py, never typed:
#   artifacts: every path exists (a committed file, or a build product of the form asked);
#   proof:     gates: every JSON verdict file exists and says "pass": true;
#              tests: every pattern matches at least one test of the last pytest report
#                     (build/pytest.xml, written by `make test`) and every match passed.
# Placeholders: {cell} (the entry is one per cell of `cells`), {form} (short or full, the form
# the list is printed for), {delivered} (spec/rivals.yaml `delivered`, the winner once the
# comparison names one).
# A test pattern: `tests/f.py` (every test of the file), `tests/f.py::name` (that test and all
# its parametrizations), `*` for any characters (`tests/f.py::name[*lna_fb*]`).
laid_out_cells: &laid [lna_fb, lna_cs, lna_cg]
entries:
  # ---- the specification's table ----
  - id: stretch_rows_measured
    section: Specification table (stretch rows)
    what: the stretch rows (upper -3 dB edge, reverse isolation, PSRR at 10 MHz, P1dB) measured and printed at every corner-temperature of the form
    artifacts: ["build/{delivered}/bench-{form}/pre/tt.json", "build/{delivered}/bench-{form}/post/tt.json"]
    proof: {tests: ["tests/test_signoff_gates.py::test_stretch_rows_measured_at_every_short_corner[*{delivered}*]"]}

  # ---- build order 1: the noise library and the fitted gamma ----
  - id: noise_library
    section: Build order, step 1
    what: noise library in code (kT, noise bandwidth, NF from .noise with the source's share apart)
    artifacts: [zaslimlna/noise.py]
    proof:
      tests: ["tests/test_noise.py::test_kt_closed_form", "tests/test_noise.py::test_enbw_of_rc_lowpass_in_ngspice",
              "tests/test_noise.py::test_noise_factor_conversions_closed_form", "tests/test_noise.py::test_friis_closed_form"]
  - id: gamma_fit
    section: Build order, step 1
    what: channel-noise gamma of nfet_01v8_lvt fitted from a single-device .noise bench
    artifacts: [params/devices/gamma.yaml, reports/devices/gamma.md]
    proof: {tests: [tests/test_gamma.py]}

  # ---- build order 2: hand sizing as code, the NF bounds ----
  - id: sizing_{cell}
    cells: [lna_cs, lna_fb, lna_cg]
    section: Build order, step 2
    what: "{cell} hand-sized as code"
    artifacts: ["zaslimlna/sizing/{cell}.py", "params/sizing/{cell}.yaml", "params/{cell}.yaml"]
    proof: {tests: ["tests/test_sizing.py::test_committed_params_are_what_the_sizing_code_writes[{cell}]"]}
  - id: nf_bounds
    section: Build order, step 2
    what: the notes' low-frequency NF bounds (shunt-terminated, common gate, shunt feedback) with the fitted gamma
    artifacts: [zaslimlna/sizing/nf_bounds.py]
    proof: {tests: [tests/test_nf_bound.py]}

  # ---- build order 3: netlists, benches, Monte Carlo ----
  - id: netlist_{cell}
    cells: [lna_cs, lna_fb, lna_cg]
    section: Build order, step 3
    what: "{cell} Jinja2 netlist"
    artifacts: ["netlists/{cell}.spice.j2", "build/{cell}/{cell}.spice"]
    proof: {tests: ["tests/test_sizing.py::test_current_at_every_ci_corner_inside_the_claimed_range[{cell}]"]}
  - id: benches_{cell}
    cells: [lna_cs, lna_fb, lna_cg]
    section: Build order, step 3
    what: "{cell} benches (.op, .ac gain and S11 through scikit-rf, .noise NF, two-tone .tran) at the corners"
    artifacts: ["build/{cell}/bench-{form}/pre/tt.json", "build/{cell}/bench-{form}/pre/ss.json", "build/{cell}/bench-{form}/pre/ff.json"]
    proof: {tests: ["tests/test_nf_bound.py::test_simulated_nf_sits_above_the_bound_at_every_ci_corner[{cell}]"]}
  - id: monte_carlo_{cell}
    cells: *laid
    section: Build order, step 3
    what: "{cell}: fixed-seed Monte Carlo on gain and NF (30 runs in the full form), pre and post layout"
    artifacts: ["build/{cell}/mc-{form}/pre/tt_mm_27.json", "build/{cell}/mc-{form}/post/tt_mm_27.json"]
    proof: {tests: ["tests/test_signoff_gates.py::test_monte_carlo_ran_every_planned_run[{cell}]"]}

  # ---- build order 4: generators and the three cells' layouts ----
  - id: generators
    section: Build order, step 4
    what: gdstk generators for multi-finger MOS, poly resistors, MiM capacitors and substrate guard rings
    artifacts: [zaslimlna/layout/mos.py, zaslimlna/layout/res_high_po.py, zaslimlna/layout/cap_mim.py, zaslimlna/layout/guard_ring.py]
    proof: {tests: ["tests/test_signoff_gates.py::test_magic_drc_clean[*]", "tests/test_signoff_gates.py::test_klayout_drc_clean[*]"]}
  - id: layout_{cell}
    cells: *laid
    section: Build order, step 4
    what: "{cell} laid out (one cell a file, built by make)"
    artifacts: ["zaslimlna/layout/{cell}.py", "build/{cell}/{cell}.gds", "build/{cell}/layout.json"]
    proof: {tests: ["tests/test_second_route.py::test_area_agrees_with_klayouts_bounding_box[{cell}]"]}

  # ---- build order 5: sign-off and post-layout figures, per laid-out cell ----
  - id: drc_{cell}
    cells: *laid
    section: Build order, step 5
    what: "{cell}: Magic full DRC and the kit's KLayout deck, zero errors"
    artifacts: ["build/{cell}/drc_magic.json", "build/{cell}/drc_klayout.json"]
    proof:
      gates: ["build/{cell}/drc_magic.json", "build/{cell}/drc_klayout.json"]
      tests: ["tests/test_signoff_gates.py::test_magic_drc_clean[{cell}]", "tests/test_signoff_gates.py::test_klayout_drc_clean[{cell}]"]
  - id: lvs_{cell}
    cells: *laid
    section: Build order, step 5; Proof
    what: "{cell}: netgen LVS of the extracted netlist, unique match with pins and sizes, no property errors, no black box; every netlist's port order that of the cell's pins"
    artifacts: ["build/{cell}/lvs.json"]
    proof:
      gates: ["build/{cell}/lvs.json"]
      tests: ["tests/test_signoff_gates.py::test_lvs_unique_match_without_property_errors[{cell}]",
              "tests/test_lvs_alone.py::test_flow_lvs_holds_every_netlist_to_the_pin_order[{cell}]"]
  - id: extraction_{cell}
    cells: *laid
    section: Build order, step 5
    what: "{cell}: Magic RC extraction at every RC-corner style, every device type found"
    artifacts: ["build/{cell}/ext/nom/{cell}.rcx.spice", "build/{cell}/ext/hrhc/{cell}.rcx.spice", "build/{cell}/ext/lrlc/{cell}.rcx.spice"]
    proof: {tests: ["tests/test_signoff_gates.py::test_extraction_finds_every_device_type[*{cell}*]"]}
  - id: post_layout_{cell}
    cells: *laid
    section: Build order, step 5
    what: "{cell}: the specification checked again on the extracted (RC) netlists at every corner-temperature"
    artifacts: ["build/{cell}/bench-{form}/post/tt.json", "build/{cell}/bench-{form}/post/ss.json", "build/{cell}/bench-{form}/post/ff.json"]
    proof: {tests: ["tests/test_signoff_gates.py::test_post_layout_ran_on_the_rc_view_of_the_paired_style[{cell}]",
                    "tests/test_signoff_gates.py::test_check_has_no_missing_figures[{cell}]"]}
  - id: ring_{cell}
    cells: *laid
    section: Proof
    what: "{cell}: a layout check confirms the guard ring closed around the input device"
    artifacts: ["build/{cell}/ring.json"]
    proof:
      gates: ["build/{cell}/ring.json"]
      tests: ["tests/test_signoff_gates.py::test_guard_ring_closed_around_input_device[{cell}]"]

  # ---- build order 6: the comparison and the winner's views ----
  - id: comparison
    section: Build order, step 6
    what: the comparison table of area against NF, gain and current, after extraction, the winner chosen by rule
    artifacts: [reports/comparison.md]
    proof: {tests: [tests/test_comparison.py]}
  - id: winner_symbol
    section: Build order, step 6
    what: the winner's xschem symbol and schematic, netlisting to the same circuit (LVS against the cell's netlist)
    artifacts: ["views/{delivered}/{delivered}.sym", "views/{delivered}/{delivered}.sch"]
    proof: {tests: [tests/test_views_xschem.py]}
  - id: winner_lef
    section: Build order, step 6
    what: the winner's LEF, read back against the GDS
    artifacts: ["views/{delivered}/{delivered}.lef"]
    proof: {tests: [tests/test_views_lef.py]}
  - id: winner_verilog_a
    section: Build order, step 6
    what: the winner's Verilog-A model (gain, input impedance, an input-referred noise source), checked against the transistor level
    artifacts: ["views/{delivered}/{delivered}.va"]
    proof: {tests: [tests/test_views_verilog_a.py]}
  - id: winner_datasheet
    section: Build order, step 6
    what: the winner's datasheet
    artifacts: ["docs/{delivered}-datasheet.md"]
    proof: {tests: [tests/test_datasheet.py]}

  # ---- the first milestone ----
  - id: milestone1
    section: The first milestone
    what: the table from steps 1 and 2 confirmed with reasons, then fixed (frozen limits)
    artifacts: [reports/milestone1.md, spec/lna.limits.frozen]
    proof: {tests: [tests/test_freeze.py]}

  # ---- proof ----
  - id: closed_forms
    section: Proof
    what: the library's kT, noise-bandwidth and NF results match closed form to 0.1 dB
    artifacts: [zaslimlna/noise.py]
    proof: {tests: ["tests/test_noise.py::test_kt_closed_form", "tests/test_noise.py::test_enbw_counts_the_tails",
                    "tests/test_noise.py::test_nf_of_source_alone_is_zero_db_at_any_temperature"]}
  - id: pad_nf_equals_loss
    section: Proof
    what: a matched resistive pad gives an NF equal to its loss
    artifacts: [tests/cases/pad_noise.spice.j2]
    proof: {tests: ["tests/test_noise.py::test_matched_pad_nf_equals_loss"]}
  - id: nf_above_bound_{cell}
    cells: [lna_cs, lna_fb, lna_cg]
    section: Proof
    what: "{cell}'s simulated NF sits above its recomputed bound"
    artifacts: ["build/{cell}/bench-{form}/pre/tt.json"]
    proof: {tests: ["tests/test_nf_bound.py::test_simulated_nf_sits_above_the_bound_at_every_ci_corner[{cell}]"]}
  - id: fault_cg_width_quarter
    section: Proof (planted faults)
    what: "planted fault: common-gate input width divided by 4; S11 and NF fail"
    artifacts: [params/lna_cg.yaml]
    proof: {tests: ["tests/test_faults.py::test_common_gate_input_width_divided_by_four_misses_s11_and_nf"]}
  - id: fault_feedback_resistor_opened
    section: Proof (planted faults)
    what: "planted fault: lna_fb's feedback resistor opened in the layout; LVS and gain fail"
    artifacts: [build/lna_fb/lna_fb.gds]
    proof: {tests: ["tests/test_faults.py::test_opened_feedback_resistor_fails_lvs_and_gain[lna_fb]"]}
  - id: fault_spacing_cut_{cell}
    cells: *laid
    section: Proof (planted faults); CI
    what: "planted fault on {cell}: a contact-to-poly spacing cut in the layout; DRC fails"
    artifacts: ["build/{cell}/{cell}.gds"]
    proof: {tests: ["tests/test_faults.py::test_licon_to_poly_spacing_cut_fails_both_drc_decks[{cell}]"]}
  - id: fault_ring_broken_{cell}
    cells: *laid
    section: Proof (planted faults)
    what: "planted fault on {cell}: the guard ring broken; the ring check fails"
    artifacts: ["build/{cell}/{cell}.gds"]
    proof: {tests: ["tests/test_faults.py::test_broken_guard_ring_fails_ring_check[{cell}]"]}
  - id: fault_device_missized_{cell}
    cells: *laid
    section: CI (planted faults)
    what: "planted fault on {cell}: a key device mis-sized; the specification check catches it"
    artifacts: ["params/{cell}.yaml"]
    proof: {tests: ["tests/test_faults.py::test_key_device_missized_misses_its_rows[{cell}]"]}
  - id: fault_net_opened_{cell}
    cells: *laid
    section: CI (planted faults)
    what: "planted fault on {cell}: a net opened in the layout; LVS catches it"
    artifacts: ["build/{cell}/{cell}.gds"]
    proof: {tests: ["tests/test_faults.py::test_net_opened_in_the_layout_fails_lvs[{cell}]"]}
  - id: fault_net_shorted_{cell}
    cells: *laid
    section: CI (planted faults)
    what: "planted fault on {cell}: a net shorted in the layout; LVS and the specification check catch it"
    artifacts: ["build/{cell}/{cell}.gds"]
    proof: {tests: ["tests/test_faults.py::test_net_shorted_in_the_layout_fails_lvs_and_spec[{cell}]"]}

  # ---- next release ----
  - id: mixer_netlist
    section: Next release (mixer)
    what: passive double-balanced nfet_01v8_lvt mixer behind the winner, with capacitive IF load
    artifacts: [netlists/mixer.spice.j2, params/mixer.yaml]
    proof: {tests: [tests/test_mixer.py]}
  - id: mixer_conversion_gain
    section: Next release (mixer)
    what: mixer conversion gain under square and sinusoidal LO drive against the notes' 2/pi and pi/4, recomputed first
    artifacts: [zaslimlna/mixer_gain.py, reports/mixer/conversion_gain.md]
    proof: {tests: ["tests/test_mixer.py::test_conversion_gain_square_and_sine_lo_against_recomputed_limits"]}
  - id: mixer_lo_if_isolation
    section: Next release (mixer)
    what: mixer LO-IF isolation bench
    artifacts: [benches/bench_mixer_isolation.spice.j2]
    proof: {tests: ["tests/test_mixer.py::test_lo_if_isolation"]}
  - id: mixer_nf
    section: Next release (mixer)
    what: mixer DSB/SSB NF bench
    artifacts: [benches/bench_mixer_noise.spice.j2]
    proof: {tests: ["tests/test_mixer.py::test_dsb_and_ssb_nf"]}
  - id: mixer_layout
    section: Next release (mixer)
    what: mixer laid out and signed off (DRC, LVS, extraction)
    artifacts: [zaslimlna/layout/mixer.py, build/mixer/mixer.gds, build/mixer/lvs.json]
    proof: {gates: [build/mixer/drc_magic.json, build/mixer/drc_klayout.json, build/mixer/lvs.json]}
  - id: trsw_netlist
    section: Next release (T/R switch)
    what: series-shunt T/R switch
    artifacts: [netlists/trsw.spice.j2, params/trsw.yaml]
    proof: {tests: [tests/test_trsw.py]}
  - id: trsw_insertion_loss
    section: Next release (T/R switch)
    what: T/R switch insertion-loss bench
    artifacts: [benches/bench_trsw.spice.j2]
    proof: {tests: ["tests/test_trsw.py::test_insertion_loss"]}
  - id: trsw_isolation
    section: Next release (T/R switch)
    what: T/R switch isolation bench
    artifacts: [benches/bench_trsw.spice.j2]
    proof: {tests: ["tests/test_trsw.py::test_isolation"]}
  - id: trsw_layout
    section: Next release (T/R switch)
    what: T/R switch laid out and signed off (DRC, LVS, extraction)
    artifacts: [zaslimlna/layout/trsw.py, build/trsw/trsw.gds, build/trsw/lvs.json]
    proof: {gates: [build/trsw/drc_magic.json, build/trsw/drc_klayout.json, build/trsw/lvs.json]}
  - id: gdsfactory_port
    section: Next release (gdsfactory)
    what: the generators ported to gdsfactory with its own layer map
    artifacts: [zaslimlna/gf/layer_map.py]
    proof: {tests: [tests/test_gdsfactory_port.py]}
  - id: noise_cancelling_rival
    section: Next release (fourth rival)
    what: a common-gate/common-source noise-cancelling fourth rival, sized, simulated, laid out and signed off
    artifacts: [zaslimlna/sizing/lna_nc.py, netlists/lna_nc.spice.j2, zaslimlna/layout/lna_nc.py]
    proof: {tests: ["tests/test_sizing.py::test_committed_params_are_what_the_sizing_code_writes[lna_nc]"],
            gates: [build/lna_nc/lvs.json]}
