# Gates

Every pass/fail check the suite applies, with its limit, where the real check runs, and the
tests that put it just past its limit (and just inside) on each side that has one. A just-past
test fails on the damaged input and passes on the good one. Corners, derates and design limits come from
the spec (`docs/spec.md`); a figure not met yet stands in `unmet.toml`.

| gate | limit | real check | just past the limit (fails) / just inside (passes) |
|---|---|---|---|
| DRC, every rule of the rules table, Magic `drc(full)` and the kit's KLayout deck | 0 errors | `test_rules.py::test_minimum_geometry_is_clean`; every case at its limit in one layout: `test_every_case_at_its_limit_in_one_layout_is_clean[magic/klayout]` | alone: `test_rules.py::test_one_grid_step_below_is_flagged[*]` (5 nm below, flagged by both under the rule's own name; poly.7 Magic only, `test_unchecked_rule_is_absent_from_deck[poly.7]`); upper sides `test_one_grid_step_above_is_flagged[ct.1/via.1a]` (cut 5 nm too large: the deck's ct.1_b/via.1a_b; Magic has no maximum, `test_magic_has_no_maximum_cut_size`), `[LU.2/LU.3]` (diffusion 15.005 um from the tap licon's centre: Magic only; the deck has no LU, `test_unchecked_rule_is_absent_from_deck[LU.2/LU.3]`), `[licon.1]` (licon 0.175: neither tool checks it, so the cut check below does); one case past with every other case at its limit in one layout: `test_one_case_past_in_one_layout_is_named[<rule>-<below/above>-<magic/klayout>]` (the verdict names exactly that rule; KLayout markers lie in that case's window only); placement of a strip shared by fingers of different widths (poly.7 + poly.4 = 0.325 um): `test_place.py::test_checker_refuses_mixed_strip_one_step_narrow[stack/vpwr]`; PCells: `test_pcell.py::test_instance_one_step_below_width_is_flagged` |
| Cuts are exact squares | every licon1, mcon and via of every library cell and engine cell a box of exactly licon.1 / ct.1 / via.1a (0.17 / 0.17 / 0.15 um), touching cuts merged first (`verify.cuts.cut_problems`): the sides no DRC tool judges | `test_cuts.py::test_every_cut_is_an_exact_square[<cell>]`; engine cells `test_engine.py::test_engine_cell_checks` | `test_cuts.py::test_one_cut_one_grid_step_off_is_the_only_finding[<licon1/mcon/via>-<w/h>+5nm/-5nm]` (one cut of inv_1, the rest right: exactly one finding naming cell, layer, position and rule; the unplanted cell passes); `test_two_touching_cuts_merge_into_one_finding` |
| Gate-contact channels (outer pads, pads in the other row's hole) | a finger beside a bottom pad W <= 0.705 um (licon.14), beside a top pad W <= 0.755 um (licon.9 + psdm.5a), on a column of one finger or a paired one, also a wider neighbour sharing its strip; two pads of one outer channel 0.50 um centre to centre (li.3 between their 0.33 um li1); a contacted supply strip beside an outer pad: its contact 0.42 um from the pad's centre; a lower / upper pad (the n / p row's hole) and a neighbour's finger in that row: gap 0.465 / 0.51 um at L 0.15 (licon.14 / licon.9 + psdm.5a from its end strip to the pad's licon); a lower / upper pad beside a bottom / top pad: npc.2 corner to corner (`place.model.channel_problems`, `route.model.gap_needs`/`pad_problems`/`hole_need`/`npc_dx`, the drawing's own guard) | `test_channels.py::test_sweep_case_is_clean_and_matches[*]` (twelve fixed placements at these limits: Magic and KLayout 0 between taps and in the abutment array, LVS match) | refused by the model: `test_model_refuses_a_finger_one_step_too_wide[bottom/top]` (0.710 / 0.760), `test_model_refuses_a_paired_finger_one_step_too_wide[bottom/top]`, `test_model_refuses_a_wider_neighbour_sharing_the_strip`, `test_model_refuses_hole_pads_on_columns_they_do_not_serve`, `test_pad_problems_refuses_pads_one_step_too_close`, `test_a_shared_supply_strip_beside_a_pad_widens_to_its_least_width` (0.685 um), `test_drawing_refuses_a_supply_stub_beside_a_pad`; the hole pads' needs on either side: `test_a_hole_pad_beside_a_finger_of_its_row_keeps_the_licon_rule[upper/lower]`, `test_hole_pads_keep_their_rules_to_the_other_pads` (npc.2 at 0.165 in x, 0.160 short of it); flagged by DRC, drawn with the checks off: `test_sweep_one_step_past_is_flagged[ch_bmax_wide/ch_tmax_wide/ch_pbmax_wide/ch_ptmax_wide/ch_u_close/ch_l_close]` (Magic only: the kit's KLayout deck has no licon.14 or licon.9, and must report nothing), `[ch_b042_close/ch_t042_close]` (li.3, both tools) |
| DRC of every cell between taps and in abutment arrays | 0 errors; Magic reads the drawing shapes alone, and every pin shape (li1, met1, nwell) lies on drawing shapes of its layer (`verify.pins.pin_problems`, in the check chain's and the engine cells' verdicts) | `test_cells.py::test_magic_drc_*`, `test_klayout_drc_*`; engine cells `test_engine.py::test_engine_cell_checks` | the same decks' one-step cases above; damaged cells `test_damage.py::test_damage_is_caught` (li1 spacing cut below li.3); a VPWR rail moved 40 nm under its pin and li1 cut away under a pin: `test_verify.py::test_pin_shapes_off_their_drawing_are_found`, `test_a_moved_rail_under_its_pin_fails_the_chain_verdict` |
| All-pairs abutment | 0 KLayout markers (feol, beol, offgrid) at every boundary of every amrail cell between every hs cell with a layout and beside every amrail cell, plain and mirrored, in a normal row and the flipped row above it (sharing VPWR), the amrail pairs also in a normal row above that (sharing VGND with the flipped row: every amrail cell and pair, plain and mirrored, over its mirror image; the per-cell arrays of the check chain hold a third row too, its cells under other neighbours); 0 Magic `drc(full)` on the amrail pairs; the tap's implants end nsd.2 from the hs cells' measured implant heights (`verify.abutment`, `template.HS_PSDM_BOTTOM_MIN`/`HS_NSDM_TOP_MAX`) | `test_abutment.py::test_every_amrail_cell_abuts_every_hs_cell_and_each_other`; the heights: `test_neighbour_implant_heights_are_measured_from_hs` | `test_abutment.py::test_tap_band_one_grid_step_up_is_caught` (psdm to 1.280: psdm.1 beside fill_1 and decap_4; the tap at 1.275 clean beside the same cells), `test_psdm_sliver_at_an_edge_is_caught` (a 0.375 um psdm band: psdm.2); one layer past at one boundary of one row, everything else at or inside its limit: `test_one_layer_past_at_one_boundary_is_named[psdm-band-up/psdm-sliver-narrow/nsdm-band-down/nsdm-sliver-narrow/nwell-short/{diff,poly,li1,met1}-{space,width}]` (exactly that boundary under psdm.1/psdm.2/nsdm.1/nsdm.2/nwell.2a/difftap.3, poly.2, li.3, m1.2 for spacing and difftap.1_a, poly.1a, li.1, m1.1 for width) / the same groups at the limit: `test_same_boundary_at_the_limit_is_clean[*]`; `test_past_run_maps_every_marker`; a poly stub 0.100 um above a cell's bottom edge, which only two rows sharing a VGND rail put 0.20 um from its mirror image (poly.2), is caught by the three-row arrays and not by the two rows sharing VPWR, and 0.105 um is clean: `test_rows_sharing_vgnd_are_checked`, `test_the_third_row_shares_the_second_rows_vgnd`; implants are judged by KLayout only (Magic derives them from diffusion) |
| DRC of the block (merged GDS) | 0 errors | `test_block.py::test_magic_drc_clean`, `test_klayout_drc_clean` | `test_block.py::test_drc_met1_spacing_just_past_the_limit_in_block[one-grid-step-below]` (two met1 shapes 0.135 um apart: both tools flag) / `[at-m1.2]` (0.14 um: clean) |
| Unknown layers (a DRC zero means nothing on layers no deck knows) | 0 shapes on a layer the kit's `sky130A.lyp` does not list | `test_block.py::test_fixed_gds_only_sky130_layers` | `test_verify.py::test_unknown_layers` (one shape on 1/0), `test_block.py::test_raw_orfs_gds_has_unknown_layers` |
| LVS topology | netgen "Circuits match uniquely"; a library cell's ports in the order of its schematic's `.SUBCKT` line (netgen matches a top cell's pins by name; `verify.lvs.port_order_problem`; a cell without devices, which netgen does not compare: the stated test, from the order Magic numbers the ports in its `.ext`); Magic extracts from the drawing shapes alone (`verify.pins.drawn_copy`), and the ports it finds electrically shorted are only those the tap shorts by design (`verify.magic.SHORTED_BY_DESIGN`) | `test_cells.py::test_lvs_or_stated_connectivity`, `test_block.py::test_lvs_match` (the block is instantiated by name: its port order is not judged), engine cells | `test_verify.py::test_lvs_one_device_more_or_less_fails[one extra device/one missing device-flat/hierarchical]`; `test_verify.py::test_lvs_wrong_topology_does_not_match`; `test_block.py::test_lvs_catches_swapped_inputs`; `test_damage.py::test_damage_is_caught` (gate contact removed); two ports swapped on the `.SUBCKT` line of every library cell's schematic, which netgen passes: `test_damage.py::test_ports_swapped_on_the_subckt_line_is_caught[<cell>]` (the committed schematic passes); li1 cut away under a pin, hidden when the pin shapes are read as metal: `test_verify.py::test_lvs_extracts_from_the_drawing_not_the_pins`; ports shorted: `test_verify.py::test_shorted_ports_fail_a_cell_that_does_not_short_them_by_design`, `test_single_cell_extraction_refuses_ports_shorted_not_by_design[*]` |
| LVS properties (W, L) | no report line mentioning property errors (netgen tolerance 1 %: `tolerance {w 0.01} {l 0.01}`) | same | `test_verify.py::test_lvs_property_tolerance[*-1.011/0.989-flat/hierarchical]` fail, `[1.009/0.991]` pass; in the routed block `test_block.py::test_lvs_property_tolerance_in_block[w+1.1%/w-1.1%]` fail, `[w+0.9%/w-0.9%]` pass; `test_verify.py::test_property_errors_in_every_wording`; on every library cell with a device (all but the tap and the fills), one device (as netgen merges it in parallel) grown on its rail side by the fewest 5 nm steps past the tolerance that `verify.damage.netgen_w_tolerance` reads from the kit's setup (two steps on W 0.52 to 1.04) fails LVS with property errors while passing DRC (Magic and KLayout between taps and in the three-row abutment arrays of the check chain, pin shapes, cut squares), the LEF check and, on the cells the Liberty files time, the Liberty re-simulation at both corners; the same device grown the most steps inside it (one step; none on tiehi and tielo, whose W 0.42 is past after one step) passes them all and LVS (on gpk_d2_p, whose inputs are symmetric, netgen also fails pin matching after the property errors): `test_damage.py::test_w_just_past_is_caught_by_lvs_alone[<cell>]`, `test_w_damaged_copies_pass_the_lef_check`, `test_w_damaged_copies_pass_the_liberty_check`; the steps on each side: `test_w_steps_at_the_tolerance[*]` |
| Functional levels after extraction (per output and vector) | logic 1 above 0.9 VDD, logic 0 below 0.1 VDD, a missing level fails (`sim.functional.judge_logic`, `compare`, `level`); the failing output is named with its vector's index, inputs and time (`FunctionalResult.mismatches`) | `test_sim.py::test_cell_matches_model` (every cell, tt and ss) | `test_sim.py::test_level_just_past_threshold[<corner>-logic1/logic0-past]` (1 mV past: undefined) / `[-inside]`; `test_level_wrong_rail_just_past_threshold`; one output of many: `test_one_output_just_past_is_named[<two_outputs/inv_1>-<corner>-logic1/logic0-undefined/mismatch/missing-<out>@v<k>]` (1 mV past: one line naming that vector and output; 1 mV inside and unplanted: pass); `test_one_vector_of_a_real_run_is_named` (inv_1 at tt, a model wrong at A=1: vector 1 alone named); `test_negative_inverted_model_is_a_mismatch` |
| Tie levels | loaded (10 uA to the other rail) as a logic level; unloaded within 1 % of VDD of its rail (`functional.judge_tie`, `tie_unloaded_ok`) | `test_sim.py::test_cell_matches_model[tiehi/tielo-*]` | `test_sim.py::test_tie_levels_just_past_limits[<corner>-logic1/logic0-past/inside]` (1 mV each side of each limit); one term past, the other well inside: `test_tie_one_term_just_past_is_named[<corner>-tiehi/tielo-loaded-undefined/mismatch/missing, unloaded-towards/away-from-other-rail, unloaded-missing]` (one failure naming the output and the term; 1 mV inside and unplanted: pass) |
| Domino function after extraction (engine cells with a clk input) | every valid dual-rail code, precharge then evaluate, gives each output rail's level by the functional thresholds above (`verify.engine_cells.simulate` through `char.domino`) | `test_engine.py::test_engine_cell_checks[dand2_h]` at tt and ss (the library's domino cells: the rows below) | `test_engine.py::test_domino_sim_after_extraction_catches_a_wrong_definition` (extracted dand2_h simulated against OR fails at both corners); `test_domino_switch_level_catches_a_wrong_definition`; `test_domino.py::test_damaged_gate_fails` |
| Domino cells of the library after extraction: function | every valid dual-rail code with precharge between codes at every corner, by the functional thresholds (`char.domino`, `char.domino_library.CellRun.function_problems`) | `test_domino_library.py::test_function_after_extraction[<cell>-<corner>]`, `test_every_gate_is_met` | `test_domino.py::test_damaged_gate_fails`; ao21 with input pairs a and c swapped fails: `test_domino_library.py::test_swapping_two_inputs_of_an_asymmetric_cell_fails_function[ao21_d1/ao21_d2-<corner>]`; a swap that passes is named alone: `test_a_swap_that_passes_is_named_alone[<corner>]` |
| Domino delays by a second bench | every per-code and worst t_eval and t_precharge within 0.5 % of a second bench (its own sources, waveform dump and crossing search), each bench's worst the maximum over its codes (`char.domino_check.compare`) | `test_domino_library.py::test_second_bench_and_clk_capacitance_agree[*]` (extracted), `test_domino_check.py::test_benches_agree` (extracted, from the shared characterisation) | `test_domino_check.py::test_planted_factor_two_flagged_alone[*]`, `test_planted_swapped_edges_flagged_alone[*]` (every cell and corner but the one whose edges lie within the tolerance: `test_swap_blind_spots_are_harmless`, `test_swap_blind_list_is_complete`), `test_planted_minimum_for_maximum_flagged_alone[*]`, `test_one_output_at_the_tolerance[*]` (just past and just inside, each side); `test_delay_tolerance_sits_between_agreement_and_the_spreads` |
| Clock pin capacitance by two methods | charge over a clk edge / VDD within 5 % of the small-signal mean over the swing (`char.domino_check.cap_compare`) | `test_domino_library.py::test_second_bench_and_clk_capacitance_agree[*]`, `test_domino_check.py::test_clk_capacitance[*]` | `test_domino_check.py::test_clk_capacitance_factor_two_flagged_alone`, `test_clk_capacitance_at_the_tolerance[*]`, `test_cap_tolerance_above_the_agreement` |
| hs cells beside the domino cells | simulated hs delays within 20 % of the hs Liberty at the same slew and load (tt; the platform ships no ss hs Liberty) (`char.beside_hs.lib_compare`) | `test_domino_check.py::test_hs_delays_match_the_liberty` | `test_hs_factor_two_flagged_alone`, `test_hs_swapped_rise_fall_flagged_alone` (`test_hs_swap_blind_list`), `test_hs_one_arc_at_the_tolerance[*]` |
| Charge sharing | over every ordered pair of codes, each dynamic node whose output must stay low stays at least 10 % VDD above its inverter's V_M, the output below 0.1 VDD (`char.keeper.sharing_margin_ok`, `output_low_ok`) | `test_domino_library.py::test_keeper_tests_after_extraction[*]`, `test_keeper.py::test_charge_sharing[*]` (extracted, from the shared characterisation) | `test_keeper.py::test_gate_functions_one_step_each_side[*]` (1 mV each side), `test_charge_sharing_one_output_past_each_limit[*]` |
| Stopped clock | clk high 1 us after the worst charge-sharing pair: each dynamic node ends within 10 mV of VDD, the output below 0.1 VDD (`char.keeper.hold_ok`) | `test_domino_library.py::test_keeper_tests_after_extraction[*]`, `test_keeper.py::test_stopped_clock[*]` | `test_keeper.py::test_stopped_clock_one_output_past_each_limit[*-below/above]`; keepers removed must fail it (or charge sharing): `test_domino_library.py::test_removing_the_keepers_fails_charge_sharing_or_the_stopped_clock[*]`, `test_keeper.py::test_without_keepers_the_stopped_clock_fails[*]`; a removal that passes is named alone: `test_domino_library.py::test_a_keeper_removal_that_passes_is_named_alone[<corner>]` |
| Inverter threshold and noise pulses | V_M within 0.3-0.7 VDD; the zero and lowest pulse heights flip nothing, the widest full-VDD pulse flips where DC flips (`char.keeper`) | `test_keeper.py::test_switching_threshold[*]`, `test_noise_pulse[*]` | `test_keeper.py::test_switching_threshold_one_output_past_each_limit[*]`, `test_noise_pulse_sanity_is_judged[*]` |
| Domino sizing rule | every device one finger of its row (n 1.085, p 1.18 um), noise margin at least 0.70 V at every corner, knee e < 0.25, keeper ties within 2 % (`char.domino_sizing`) | `test_domino_sizing.py::test_checks_of_chosen_sizes` | `test_one_finger_of_its_row_is_the_widest_admissible[*]` (5 nm past), `test_knee_just_past_the_limit[*]`, `test_knee_noise_margin_floor[*]`, `test_keeper_tie_limit[*]`, `test_keeper_noise_margin_floor[*]`, `test_precharge_limit[*]` |
| Committed domino report | every number in the tables of reports/domino.md within 1 % (or 0.011) of this run's, every row present on both sides (its prose is not compared) | `test_domino_library.py::test_committed_report_holds_these_measurements` | `test_one_report_figure_past_its_tolerance_is_the_only_difference[1.009/1.012]` |
| Solved cells reused | a stored engine solution is used only for the same CDL and engine source (`cells.solved.key`) | every library test (the build solves once) | `test_solved.py::test_a_stored_drawing_serves_the_same_input_only`, `test_a_changed_engine_source_changes_the_key`, `test_a_pickle_stored_under_another_key_is_not_read` |
| Clock-buffer drive | re-simulated max(rise, fall) transition at the reported load within 5 ps of 100 ps; clkbuf_4 drives at least 1.75 x clkbuf_2's load at each corner (`char.clkdrive.drive_failures`) | `test_char_gates.py::test_clock_drive_gate_on_measured_cells` | `test_clock_drive_slew_just_past_limit[past/inside-rise/fall-slew_max/slew_min-<cell>-<corner>]` (1 ps each side), `test_clock_drive_ratio_just_past_limit[past/inside-<corner>]` (0.1 fF each side) |
| Skew | VM(invhs_1) at least 5 mV above inv_1's and VM(invls_1) 5 mV below; invhs_1 rise and invls_1 fall at least 10 % faster than inv_1's (`char.skew.skew_failures`) | `test_char_gates.py::test_skew_gate_on_measured_cells[<corner>]` | `test_skew_gate_just_past_limit[past/inside-<limit>-<corner>]` (1 mV, 1 ps each side) |
| Keeper noise margin (domino) | at least 0.60 V, the evaluate nfet's threshold (`char.domino.noise_margin_ok`) | `test_domino.py::test_keeper_noise_margin` (gpk_d1 passes, its no-keeper copy fails) | `test_domino.py::test_keeper_noise_margin_just_past_limit[past/inside]` (1 mV); `test_keeper_limit_is_the_nfet_threshold` |
| Liberty re-simulation | every timing table (cell_rise, cell_fall, rise_transition, fall_transition) within 10 % of a re-simulation by a deck of its own (not the characterisation bench), at each arc's point where rise and fall differ most (`char.check`); a finding names corner, cell, arc and table | `test_liberty.py::test_resimulated_within_10pct_at_rise_fall_check_points[<corner>]` | `test_liberty.py::test_table_scaled_just_past_10pct_caught[<corner>-1.11/0.89-<table>]` (one cell's table in one corner's file, every other cell and corner unchanged and passing: exactly one finding, naming that corner, cell, arc and table) / `test_table_scaled_just_within_10pct_passes[<corner>-1.09/0.91-<table>]`; `test_rise_fall_tables_swapped_caught[<corner>-cell_rise_vs_cell_fall/rise_vs_fall_transition]` (every cell); `test_halved_delay_table_caught` |
| Committed views equal the regenerated ones | byte equality (`writer.stale_lines`) | `test_lef.py::test_committed_lef_is_current`, `test_liberty.py::test_committed_libs_equal_regenerated`, `test_sim.py::test_verilog_committed_is_regenerated` | `test_lef.py::test_committed_lef_comparison_catches_one_unit` (one coordinate 0.001 um either way), `test_liberty.py::test_committed_lib_comparison_catches_one_digit[<corner>]` (one value one unit in its last digit either way) |
| Solver width | CP-SAT placement no wider, in sites, than the Euler baseline (`place.check.no_wider_than`) | `test_place.py::test_cpsat_no_wider_than_euler` | `test_place.py::test_width_gate_just_past_its_limit` (Euler + 1 fails; Euler, Euler - 1 pass) |
| Tap distance | tap centres at most 14 um apart, taps at both row ends (`verify.rows.tap_problems`) | `test_cells.py::test_tap_insertion_keeps_distance` | `test_cells.py::test_tap_distance_gate_just_past_its_limit[one-grid-step-past]` (14.005 um) / `[at-limit]`, `[inside]` |
| Signal met1 of every library cell | met1 between the rails (`verify.density`): none in a cell of fewer than 10 transistors, at most 10 % of the area between the rails in a larger one (`spec.toml [cells]`; `density.Met1Figure.problems`) | `test_signal_met1.py::test_signal_met1_meets_target[<cell>]` (the built cell; a cell above its target stands in `unmet.toml`) | `test_share_past_the_limit_is_flagged[*]` (share 0.1 % past: flagged; 0.1 % inside and at the limit: passes), `test_small_cells_draw_no_met1[*]` (9 transistors with one mcon landing: flagged; none: passes; 10 transistors: the share rule); the measure reads the drawing: `test_the_measure_reads_the_drawing[<cell>]` |
| Signal pin holds an access point | a signal pin's LEF ports are li1 (a square, or a bar: the li1 of its net, engine cells) and together hold a 0.17 um square centred on an li1 track point (`verify.lef_check`) | `test_lef.py::test_lef_check_clean` | `test_lef.py::test_a_bar_pin_holds_a_track_point_or_is_named` (a bar one grid step short of the square at either end, or 0.165 um thin: the one finding; the bar that holds it passes); the square's terms in `test_one_pin_past_one_term_is_the_only_finding[*]` |
| The engine's larger cases stand clean | every case of `tests/test_engine_cases.py` (the footed domino netlists of `tests/cases/engine`, the whole GPK, every part of the adder's cells) built, Magic and KLayout 0/0, LVS match, OpenROAD pin access on every pin, as `make engine` wrote `reports/engine.md` (`engine_report.read_results`) | `test_engine_cases.py::test_case_is_clean_in_the_report[*]` (those not met stand in unmet.toml) | `test_engine_cases.py::test_verdict_on_one_item_past_each_term` (one DRC count, LVS, pin access, not built, no row: each fails alone); `test_a_garbled_report_names_file_and_line` |
| The engine imports nothing above it | `engine.py`, `place/`, `route/` import no module of `cells/`, `char/`, `verify/` (every import statement at any depth) | `test_layers.py::test_engine_imports_nothing_above_it[*]` | `test_layers.py::test_the_check_sees_an_import_from_above` (a copy of route/model.py with two such imports inside a function: both found; the copy without them passes) |
| LEF obstructions are the drawn shapes | per layer (li1, mcon, met1), OBS plus the pin ports equal the drawn shapes of the cell's GDS as merged regions, both ways (`verify.lef_check.obs_against_gds`) | `test_lef.py::test_obs_matches_the_gds[<cell>]` | one OBS rectangle of one cell past the GDS, the rest right: `test_one_obs_rectangle_past_the_gds_is_the_only_finding[*]` (a blanket over the cell, a rectangle dropped, one shifted 5 nm each way, one edge grown or shrunk 5 nm: exactly one finding naming cell and layer) |
| Pin access in OpenROAD | every signal pin of every macro reached by the detailed router's pin access, one pin per macro copy in all four orientations, next to the hs LEFs (`verify.pin_access.library_pin_access`); the block's flow logs: pin access ran to its end, no pin without an access point, no DRT-0073 (`PinAccess.problems`, `block.check`) | `test_lef.py::test_openroad_routes_every_cell[primitives/domino]`; `test_block.py::test_every_pin_has_an_access_point` | a clkbuf_2 copy with a met1 blanket over one pin: `test_lef.py::test_openroad_pin_access_catches_a_blanketed_pin[A/X]` (that pin alone, in every orientation); one item of the report past: `test_pin_access_report_one_item_past_is_the_only_finding[*]`; `test_block.py::test_pin_access_reading_names_a_planted_pin` |
| Detailed routing of the block | 0 violations in the flow's detailed-route report | `test_block.py::test_detailed_route_has_no_violations` | `test_detailed_route_gate_just_past[0/1/missing]` (1 violation or no count: fails) |
| Dense domino region of the block | the domino instances' cell area over the region's area at least 70 %, every domino instance inside the region (`block.region`) | `test_block.py::test_domino_region_is_dense` | `test_region_gate_just_under_the_limit` (the region grown 5 nm at a time until just under 70 %: fails; one step less: passes), `test_region_gate_names_an_instance_outside` |
| Pins on tracks (per pin; one finding per pin naming macro and pin, other pins silent) | every signal pin a 0.17 um li1 square centred on an li1 track point, on its labelled pin shape and drawn li1; VPWR/VGND met1 across the full width on their pin shape; VPB/VNB met1 on their well pin and their rail's met1 pin; DIRECTION/USE per CellDef; 5 nm grid; a pin's drawn shape covered by its port or OBS (`verify.lef_check.check_macro`) | `test_lef.py::test_lef_check_clean` | `test_lef.py::test_pin_one_grid_step_off_its_track_is_caught[A/X/VPWR/VGND/VPB/VNB-±x/±y]` (5 nm, one pin of clkbuf_2: exactly one finding; VPB/VNB +x from the right edge, 2.400 passes / 2.405 fails); `test_one_pin_past_one_term_is_the_only_finding[*]`: track alone (`on-track-drawn-A-*`), grid (1 nm), drawn metal 5 nm short (`on-drawn-*`), square/full width one edge 5 nm in, layer, body on rail (well pin grown 5 nm: passes; port 5 nm into it: fails), direction/use, no port, no pin, extra pin; one pitch off: `test_damaged_pin_is_caught`; the unplanted LEF passes in each |
| Spec: corners | each corner's name is the kit's name of its model, temperature and voltage, and its RC corner the one its model pairs with (ss: max, ff: min, tt/sf/fs: nom) (`spec_check.check_spec_corners`); its RC one of the kit's min/nom/max (`spec.parse`) | `test_spec.py::test_spec_corners_agree_with_their_names`, `test_every_rc_corner_names_a_kit_file` | `test_spec.py::test_spec_corner_one_value_off_its_name_fails_naming_it[<corner>-temperature-1C-above/1C-below, voltage-10mV-above/10mV-below, model-other-model, rc-other-rc]` (one value of one corner, the other corner right: one finding naming it); `test_an_rc_corner_the_kit_lacks_is_refused_naming_its_corner[<corner>]` |
| Spec: SDC | one clock on the spec's clock port with its period; the input delay on every input but the clock, the output delay on every output, one value each, relative to that clock; derates early/late equal to the spec, on all delays (`spec_check.check_sdc`) | `test_spec.py::test_sdc_matches_spec` | `test_spec.py::test_sdc_one_item_just_past_fails_naming_it[clock clk period 1ps-above/1ps-below, input <a-d> delay 1ps-above/1ps-below/unset, output <q0/q2n/y> delay 1ps-above/1ps-below/unset, early/late derate 0.001-above/0.001-below, clock port clk given an input delay]` (one item, every other passing: one finding naming the clock, port or derate); on the block's SDC `test_block_sdc_one_item_just_past_fails_naming_it[clock clk period 1ps-above/1ps-below, clock port clk given an input delay]`; `test_damaged_sdc_fails[*]` |
| Spec: flow configs | every Liberty in LIB_FILES of the block corner by file name and by the library it holds; RCX_RULES the RC rules the spec pairs with the block corner; OR_SEED set (`spec_check.check_flow`) | `test_spec.py::test_flow_config_matches_spec` | `test_spec.py::test_flow_one_corner_item_wrong_fails_naming_it[amrail Liberty of ss_100C_1v60, hs Liberty of tt_100C_1v80, Liberty named tt_025C_1v80 holding ss_100C_1v60, RC rules min/max in the flow, spec pairs tt_025C_1v80 with min/max]` (one finding naming the file and its corner, or the corner and RC); `test_damaged_flow_config_fails[*]`, `test_flow_with_a_liberty_of_another_corner_fails` |
| Spec: Liberty headers | library `amrail__<corner>`; nom_voltage, nom_temperature, the one operating_conditions (name, voltage, temperature), default_operating_conditions, voltage_map VPWR/VPB/VGND/VNB equal to the spec corner (`spec_check.check_liberty_header`) | `test_spec.py::test_liberty_header_matches_spec` | `test_spec.py::test_liberty_header_one_field_just_past_fails_naming_it[<file>-<field>-0.001-above/0.001-below, <file>-operating_conditions name/default_operating_conditions-of-another-corner]` (one field of one corner's file, the other file as committed: one finding naming file, field, corner); `test_damaged_liberty_header_fails[*]` |
| Spec: Liberty limits | `default_max_transition`/pin `max_transition` 1.0 ns; output `max_capacitance` below its tables' largest load index | `test_spec.py::test_liberty_limits_match_spec` (unmet today: `unmet.toml`) | `test_spec.py::test_liberty_limit_one_item_past_fails_inside_passes[<file>-library-default_max_transition-1ps-above/below, <file>-<cell>/<pin>-max_transition-1ps-above/below, <file>-<cell>/<out>-max_capacitance-at-largest-load/missing]` (one item in copies of both files with every other limit met: one finding naming file, cell, pin, attribute) / `[...-max_capacitance-0.1fF-below-largest-load]` (passes); `test_limit_plants_cover_every_item`; `test_liberty_limit_check_just_past_the_limits` (every pin at once) |
| Mission items built (`amrail.mission`) | every domino cell (`docs/domino.md`) in the library with every view: registered, in the build's GDS and .mag, a LEF macro, a cell in the Liberty of every shipped corner, a Verilog model, a hand CDL (`mission.cell_view_problems`); every proof, block and variant by its own check; an item not built stands in `unmet.toml` | `test_mission.py::test_item_is_built[<item>]` (every item listed in `unmet.toml` today) | one view missing while the rest are present: `test_cell_view_check_names_the_one_view_missing[lef/lib-<corner>/verilog/cdl]` (exactly one finding naming it; inv_1 with every view passes: `test_cell_view_check_passes_on_a_primitive`); timing views, one corner's clk pin without `clock : true` or one output without an arc from clk: `test_timing_view_check_names_the_one_arc_or_clock_missing[<corner>-*]`; the adder netlist with one port's width, direction or name wrong, one non-library cell or one logic cell missing: `test_adder_netlist_check_names_the_one_fault[*]`; the CI block without its inv_1: `test_ci_block_check_names_the_one_primitive_missing`; an item neither built nor listed: `test_every_item_not_built_stands_in_the_unmet_list` |
| Project files | no tracked file holds an absolute machine path (roots such as /opt, /work, /home, /tmp, and the values of $PDK_ROOT, $FLOW_HOME, $HOME and the repository's location; a first-line shebang aside), a word of how the work is organised, or a reference document's file name | `test_project_files.py::test_no_tracked_file_holds_a_machine_path`, `test_no_tracked_file_speaks_of_how_the_work_is_organised`, `test_references_are_cited_by_title_not_by_file` | planted lines: `test_machine_path_check_on_planted_lines[*]` (caught / not caught, `$FLOW_HOME/...`, relative paths and /dev/null pass), `test_machine_path_check_passes_a_shebang_but_not_the_same_path_later`, `test_machine_path_check_catches_the_kit_location`, `test_organisation_check_on_planted_lines[*]`, `test_reference_citation_check_on_planted_lines[*]` |
| Unmet list | a listed test fails (xfail strict); a passing listed test fails the run; every row carries a known release, and `make unmet` prints the rows by release with counts, which the README's status states | `amrail.pytest_policy`, `amrail.unmet`; `test_mission.py::test_unmet_prints_rows_by_release_with_counts`, `test_readme_status_takes_its_counts_from_the_unmet_list` | `test_policy.py::test_a_listed_test[fails/passes/crashes]` |
| No skips | 0 skipped | `amrail.pytest_policy` | `test_policy.py::test_a_skipped_outcome_is_reported_as_a_failure`, `test_a_run_that_counts_a_skip_fails[*]` (a skip no report hook saw), `test_a_clean_subrun_passes` |
| The adder's cells before layout: the wiring | every valid code in evaluate and precharge at switch level equals the logic model (`char.switch.check`), every domino CDL of `cells/`, built or planned | `test_prelayout.py::test_switch_level_computes_the_model[<cell>]` | `test_switch_level_catches_the_swapped_inputs[*]` (G3H4I4's A4/A1 patch), `test_switch_level_names_two_swapped_gates` (sum_select's c0_h/c1_h gates swapped: only s_h/s_l evaluates named), `test_switch_level_refuses_an_output_without_inverter` |
| The adder's cells before layout: ngspice | function over every valid code and the keeper gates (margin >= 10 % VDD, output < 0.1 VDD, node within 10 mV of VDD after the hold) at every corner, on the CDL text the report names by digest (`char.prelayout.report_problems`, `reports/prelayout.md`, `make prelayout`) | `test_prelayout.py::test_report_shows_every_planned_cell_passing_on_its_current_cdl` | `test_report_check_catches_a_bad_report[stale CDL/missing corner/failed gate/missing cell/garbled table/sweep pick]` (one each); the DC noise margin is not measured (`unmet.toml`) |
| Faults of G3H4I4, as patches | the H4 keepers removed fail charge sharing; A4 and A1 swapped fail function; at every corner, both forms, the cells as drawn passing the same test | `test_prelayout.py::test_fault_is_caught_at_every_corner[<fault>]` (the patches applied to copies by the test, `tests/patches.py`; the patched cells simulated in turn until one fails at every corner); the cells as drawn: `test_report_shows_every_planned_cell_passing_on_its_current_cdl` | `test_a_fault_patch_without_its_check_line_is_refused`, `test_a_fault_patch_that_no_longer_fits_is_refused` |
| Charge-sharing method against every ordered pair | on every library cell and output, the lowest node voltage over the method's candidates within 2 mV of the lowest over every ordered pair (`char.sharing`) | `test_sharing.py` (agreement at ss on the hand CDLs) | `test_sharing.py` (both orders of unequal candidates; garbled cells refused); `reports/sharing.md` |
| The structural adder in Icarus | 131072 of 131072 (a, b, cin) right in evaluate, every rail low in precharge, no x or z (`block.adder.icarus_problems`) | `test_adder.py`, `test_mission.py::test_item_is_built[adder8_icarus]` | `test_adder.py` (two wires crossed by a patch: wrong vectors; a copy that does not compile, a missing summary line: findings) |
| The structural adder's netlist | the module's ports, amrail cells only (built or planned), every pin connected, one driver per net, every logic cell of the hierarchy (`block.adder.netlist_problems`) | `test_mission.py::test_item_is_built[adder8_netlist]` | `test_mission.py::test_adder_netlist_check_names_the_one_fault[*]`, `test_adder.py` (one planted fault each) |
| The adder at transistor level before layout | every step of the chosen sequence (longest carries, the worst charge-sharing pair of every H4 and Manchester output, the most rails toggled: `block.adder_vectors`) at tt and ss on every rail a domino cell drives: below 0.1 VDD at the end of precharge, a high rail above 0.9 VDD at the end of evaluate, a low rail never above 0.1 VDD in evaluate (`block.adder_bench.judge`); the report of the netlist written now (sha256) | `test_adder_bench.py::test_report_every_gate_step_right_at_both_corners`, `test_report_is_of_the_netlist_written_now`, `test_longest_carries_at_tt_pass_and_match_the_report` (ngspice in the test) | `test_judge_limits_just_past_each_side[-1/1]` (1 mV past / short of each of the three limits: a finding / none); `test_keeper_removed_fails_at_ss_where_the_committed_cells_pass`, `test_crossed_wires_fail` (patches on copies); the worst delay, precharge, sharing pair, toggle vector and shortest period in either order: `test_worst_delay_and_precharge_are_the_largest_in_either_order[*]`, `test_sharing_pick_is_the_highest_score_in_either_order[*]`, `test_toggle_vector_is_the_most_changes_in_either_order`, `test_shortest_period_is_the_least_that_passes[*]`, `test_report_summary_is_the_worst_step_not_the_best`; garbled inputs: `test_read_raw_refuses_a_text_file_and_a_short_one`, `test_netlist_refuses_an_unconnected_pin_and_a_missing_cdl`, `test_wire_estimate_reads_the_platform_and_refuses_a_garbled_file`, `test_missing_ngspice_fails` |
| The adder's figures against a second bench | each tt longest-carry step's delay within 3 %, its energy and clock energy within 5 % of `block.adder_recheck` (ngspice `meas` on the same netlist, its own deck) | `test_adder_recheck.py::test_report_figures_agree_with_this_bench` | `test_damaged_report_copies_are_caught[delay x2/energy / 2/clock x2/delay from precharge]` (one finding each), `test_compare_finds_planted_damage`, `test_compare_on_made_up_figures` (3.9 % off: a finding; 2 %: none) |
| The adder's speed target | the worst evaluate delay at tt at most 5 FO4 (a benchmark read from `reports/adder.md`) | `test_adder_bench.py::test_adder_evaluate_delay_at_most_5_fo4_at_tt` (unmet today: `unmet.toml`) | `test_report_target_line_is_the_worst_tt_delay_in_fo4` |
| The static hs anchor | the synthesised `a + b + cin` right on 131072 of 131072 vectors in Icarus; transistors the sum over its cells; the worst OpenSTA path from an input to an output (`block.hs_adder`) | `test_hs_adder.py` | `test_worst_path_is_the_larger_delay_in_either_order[*]`, `test_icarus_catches_two_crossed_outputs`, `test_unparsed_netlist_statement_names_file_and_line`, `test_report_without_arrival_line_names_the_report`, `test_sta_missing_from_path_raises` |
## One item past its limit while the rest pass

A check that runs over several corners, cells, pins, ports, clocks, outputs, rule families or
layers is also shown failing on a single item, planted just past its limit (on each side the
limit has, and once for each term of the verdict) while every other item is at or inside its
limit: the check must give exactly one finding and it must name that item; the same check
passes on the input without the plant.

| check | items | the single-item plants |
|---|---|---|
| Liberty limits | file (corner), cell, pin, attribute | `test_spec.py::test_liberty_limit_one_item_past_fails_inside_passes[*]`, `test_limit_plants_cover_every_item` |
| Liberty headers | file (corner), field | `test_spec.py::test_liberty_header_one_field_just_past_fails_naming_it[*]` |
| Liberty re-simulation | corner, cell, arc, table | `test_liberty.py::test_table_scaled_just_past_10pct_caught[*]` / `test_table_scaled_just_within_10pct_passes[*]` |
| Spec corners and their RC pairs | corner, value | `test_spec.py::test_spec_corner_one_value_off_its_name_fails_naming_it[*]`, `test_an_rc_corner_the_kit_lacks_is_refused_naming_its_corner[*]`, `test_flow_one_corner_item_wrong_fails_naming_it[*]` |
| SDC | clock, input and output port, derate | `test_spec.py::test_sdc_one_item_just_past_fails_naming_it[*]`, `test_block_sdc_one_item_just_past_fails_naming_it[*]` |
| LEF pins | macro, pin, term | `test_lef.py::test_pin_one_grid_step_off_its_track_is_caught[*]`, `test_one_pin_past_one_term_is_the_only_finding[*]` |
| Functional levels | vector, output, term | `test_sim.py::test_one_output_just_past_is_named[*]`, `test_tie_one_term_just_past_is_named[*]`, `test_one_vector_of_a_real_run_is_named` |
| DRC | rule family, side, tool | `test_rules.py::test_one_case_past_in_one_layout_is_named[*]` |
| Cuts | cell, layer, side | `test_cuts.py::test_one_cut_one_grid_step_off_is_the_only_finding[*]` |
| Abutment | boundary, layer | `test_abutment.py::test_one_layer_past_at_one_boundary_is_named[*]` |
| Domino delays (second bench) | cell, corner, output, code, edge | `test_domino_check.py::test_one_output_at_the_tolerance[*]`, `test_planted_factor_two_flagged_alone[*]`, `test_planted_swapped_edges_flagged_alone[*]` |
| Keeper tests | cell, corner, output, limit | `test_keeper.py::test_charge_sharing_one_output_past_each_limit[*]`, `test_stopped_clock_one_output_past_each_limit[*]`, `test_switching_threshold_one_output_past_each_limit[*]`; `test_domino_library.py::test_a_keeper_removal_that_passes_is_named_alone[*]`, `test_a_swap_that_passes_is_named_alone[*]` |
| Mission items | view, corner, arc, port, cell | `test_mission.py::test_cell_view_check_names_the_one_view_missing[*]`, `test_timing_view_check_names_the_one_arc_or_clock_missing[*]`, `test_adder_netlist_check_names_the_one_fault[*]`, `test_ci_block_check_names_the_one_primitive_missing` |

## Worst, least and greatest values

Where a gate judges, a report prints or a Liberty file holds the worst, least or greatest of
several values, a test feeds the picking code unequal made-up values in both orders (the list
as given and reversed, or the extreme first and last) and asserts the right extreme, so that it
fails when a min and a max change places. The tests run no simulator and no layout tool (one
CP-SAT placement of four fingers). Each pick below that a `min()` or `max()` call of `src/` makes
was also swapped for the other, one call at a time in a copy of the source, and a test named
beside it failed on every such copy; a pick made by a sort or a loop is held by its tests alone.

| gate | value picked | tests (both orders) |
|---|---|---|
| Gate-contact channels (outer pads, pads in the other row's hole) | the width a pad column's neighbour sharing its strip may reach: the larger of the pad finger's W and the channel's limit (`place.model.column_channel_problems`), the neighbour on either side | `test_minmax.py::test_a_pads_neighbour_may_reach_the_larger_of_its_finger_and_the_channel_limit` |
| DRC of every cell between taps and in abutment arrays | a cell's outline, which places it in the rows: the least and greatest x and y over its areaid.standardc shapes (`verify.rows.outline`) | `test_minmax.py::test_cell_outline_spans_every_standardc_shape` |
| All-pairs abutment | the boundary a marker is charged to: the nearest one (`verify.abutment.attribute`); the cells' outlines as above. The tap's implant window stands on the lowest psdm bottom and the highest nsdm top over the hs cells, constants that `test_abutment.py::test_neighbour_implant_heights_are_measured_from_hs` holds against the kit's cells (the kit's order only) | `test_minmax.py::test_abutment_marker_goes_to_the_nearest_boundary`, `test_minmax.py::test_cell_outline_spans_every_standardc_shape` |
| Domino delays by a second bench | worst t_eval and t_precharge over codes, in the first bench (`char.domino.DominoResult`) and per output in the second (`char.domino_check.worst`); the "not the maximum" term of `compare` | `test_minmax.py::test_domino_worst_eval_and_precharge_are_the_largest_over_codes`, `test_minmax.py::test_second_bench_worst_is_the_largest_per_output` |
| Clock pin capacitance by two methods | the charge C of the larger clk edge (`char.domino_check.ClkCap.value`); the small-signal C at the lowest and the highest clk level | `test_minmax.py::test_clk_capacitance_is_the_larger_edge`, `test_minmax.py::test_clk_small_signal_low_and_high_are_the_extreme_levels` |
| hs cells beside the domino cells | an hs cell's worst delay and its arc (`char.beside_hs.HsFigures`); the slowest part of a domino cell in the rows beside it (`char.domino_library`) | `test_minmax.py::test_hs_worst_delay_and_arc_are_the_largest`, `test_minmax.py::test_domino_report_beside_hs_takes_the_slowest_part` |
| Charge sharing | per output the lowest node over every pair (the worst case and its pair, the greatest droop, the least margin, a missing V_M as the worst margin) and the highest output that must stay low, named in the finding (`char.keeper.Sharing`) | `test_minmax.py::test_charge_sharing_worst_droop_and_margin`, `test_minmax.py::test_charge_sharing_missing_vm_is_the_worst_margin`, `test_minmax.py::test_charge_sharing_output_is_the_highest_and_the_finding_names_it` |
| Stopped clock | the worst charge-sharing pairs it runs after (`char.keeper.worst_pairs`); the node's lowest voltage and lowest end, the highest output (`char.keeper.Hold`); in `reports/domino_sizing.md` each cell's highest output and lowest node (`char.domino_sizing.hold_figures`) | `test_minmax.py::test_charge_sharing_worst_droop_and_margin`, `test_minmax.py::test_stopped_clock_lowest_node_and_highest_output`, `test_minmax.py::test_sizing_hold_figures_highest_output_lowest_node` |
| Inverter threshold and noise pulses | the configuration of least DC margin that the pulses run at (`char.keeper.worst_config`); a grid point's highest victim; the safe height and width (the largest below the lowest or narrowest that flips); the widest full-VDD pulse, held against DC | `test_minmax.py::test_pulses_run_at_the_configuration_of_least_margin`, `test_minmax.py::test_pulse_grid_point_is_its_highest_victim`, `test_minmax.py::test_safe_pulse_height_is_the_largest_below_the_lowest_that_flips`, `test_minmax.py::test_safe_pulse_width_is_the_largest_below_the_narrowest_that_flips`, `test_minmax.py::test_widest_pulse_is_the_one_held_against_dc` |
| Domino sizing rule | a family's figures over its parts (the worst t_eval, t_precharge and C_in, the least noise margin: `char.domino_sizing.family_figs`); the keeper length, the longest within 2 % of the fastest by each length's slowest corner (`choose_keeper`), and its report column | `test_minmax.py::test_family_figures_take_the_worst_part_in_either_order`, `test_minmax.py::test_keeper_pick_is_the_longest_of_the_fastest_by_the_slowest_corner`, `test_minmax.py::test_keeper_report_column_is_slowest_corner_over_the_fastest_row` |
| Committed domino report | figures its rows print: the largest difference to the second bench, the narrowest full-VDD pulse that flips, the slowest part beside an hs cell (`char.domino_library`) | `test_minmax.py::test_domino_report_row_agreement_is_the_largest_and_pulse_bound_the_narrowest`, `test_minmax.py::test_domino_report_beside_hs_takes_the_slowest_part` |
| Clock-buffer drive | the larger of the rise and fall transitions, in the sweep (`char.clkdrive.worst_transition`) and in the gate (`drive_failures`), either edge past the limit | `test_minmax.py::test_clock_drive_sweep_slew_is_the_larger_edge`, `test_minmax.py::test_clock_drive_gate_judges_the_larger_edge` |
| Keeper noise margin (domino) | the least margin over every (code, rail) configuration and the configuration that sets it; a configuration's level, its lowest victim, in the domino bench and in the keeper bench's search | `test_minmax.py::test_domino_noise_margin_is_the_least_and_names_its_configuration`, `test_minmax.py::test_a_configurations_noise_level_is_its_lowest_victim`, `test_minmax.py::test_noise_search_configuration_is_its_lowest_victim` |
| Liberty re-simulation | an arc's check point: the largest of the smaller of its delay and transition separations, each separation over the larger value, a point with any value under the floor left out (`char.check.check_index`) | `test_minmax.py::test_check_point_is_the_largest_separation_at_either_corner_of_the_grid`, `test_minmax.py::test_check_point_maximises_the_smaller_of_the_two_separations`, `test_minmax.py::test_rise_fall_separation_is_over_the_larger`, `test_minmax.py::test_a_point_with_any_value_below_the_floor_is_not_used` |
| Solver width | the gap between two columns, the greater need of the two rows, in the model (`place.model.geometry`) and in CP-SAT; a strip shared by fingers of unequal widths (the larger of its own width and poly.7 + poly.4); the strip beside a hole (the larger of the missing space and none); the track density of `reports/solver.md` (the most nets across one boundary) | `test_minmax.py::test_column_gap_is_the_greater_need_of_the_two_rows`, `test_minmax.py::test_a_strip_shared_by_unequal_widths_takes_the_larger_rule`, `test_minmax.py::test_hole_pad_is_the_larger_of_the_missing_space_and_none`, `test_minmax.py::test_track_density_is_the_most_nets_across_one_boundary` |
| Tap distance | each cell's width in the row, from its outline (as above) | `test_minmax.py::test_cell_outline_spans_every_standardc_shape` |
| Pin access in OpenROAD | the pin count the block report prints, the larger of its two runs (`block.__main__`) | `test_minmax.py::test_block_report_pin_count_is_the_larger_run` |
| Dense domino region of the block | the part of an instance inside the region, their intersection (`block.region`) | `test_minmax.py::test_region_overlap_is_the_intersection` |
| Pins on tracks (per pin; one finding per pin naming macro and pin, other pins silent) | the met1 port of VPB and VNB in the LEF: where the well pin and the rail's met1 pin overlap, from x = 0 to at most 0.25 um (`writer.lef.body_port`), each bound from the well pin and then from the rail | `test_minmax.py::test_body_port_is_the_well_pin_and_rail_overlap_at_the_left_edge` |
| Spec: Liberty limits | each output's `max_capacitance` (the largest last load over its arcs) and each input's `max_transition` (the largest last slew) as the Liberty writer puts them; the limit judged below the least of the output's tables' largest loads (`spec_check.check_liberty_limits`) | `test_minmax.py::test_liberty_max_capacitance_and_max_transition_are_the_largest_over_arcs`, `test_minmax.py::test_liberty_limit_is_below_the_least_of_the_tables_largest_loads` |
| No skips | the skips of a run: the larger of the terminal's count and the policy's own list (`amrail.pytest_policy`) | `test_minmax.py::test_skips_counted_are_the_larger_of_the_two_counts` |
| The adder's cells before layout: ngspice | a role sweep's pick, the narrowest passing width by either rule (`char.prelayout.pick`); the keeper figures as in the rows above | `test_minmax.py::test_prelayout_sweep_pick_is_the_narrowest_passing_width` |
| Charge-sharing method against every ordered pair | the lowest node voltage over every pair, over the method's candidates and over every pair among them, and the method's worst pair (`char.sharing.compare`); the candidates, the larger stack node ranked first | `test_minmax.py::test_sharing_agreement_rows_take_the_lowest_node`, `test_sharing.py::test_larger_node_ranks_first_in_either_file_order` |
| The structural adder's netlist | a logic cell present in the hierarchy: the fewest copies over its rails (`block.adder.logic_present`) | `test_minmax.py::test_adder_gate_copies_are_the_fewest_over_the_rails`, `test_minmax.py::test_adder_logic_cell_needs_every_rail` |
| The adder at transistor level before layout | a step's delay (its last output) and precharge (its slowest fall); a low rail's highest point in evaluate; the critical path, back through the latest input (`block.adder_bench`); the run's worst delay and precharge steps, the sharing pair of highest score, the vector that toggles most rails, the shortest passing period, the report's summary step | `test_minmax.py::test_adder_step_delay_is_the_last_output_and_precharge_the_slowest_fall`, `test_minmax.py::test_adder_low_rail_is_judged_on_its_highest_point_in_evaluate`, `test_minmax.py::test_adder_critical_path_goes_back_through_the_latest_input`, `test_adder_bench.py::test_worst_delay_and_precharge_are_the_largest_in_either_order`, `test_adder_bench.py::test_sharing_pick_is_the_highest_score_in_either_order`, `test_adder_bench.py::test_toggle_vector_is_the_most_changes_in_either_order`, `test_adder_bench.py::test_shortest_period_is_the_least_that_passes`, `test_adder_bench.py::test_report_summary_is_the_worst_step_not_the_best` |
| The adder's figures against a second bench | a step's figures in the second bench: the rail that rises last and the longest precharge (`block.adder_recheck.step_figures`); the tolerance, over the larger of the two figures | `test_minmax.py::test_adder_recheck_step_takes_the_last_rail_and_the_longest_precharge`, `test_minmax.py::test_adder_recheck_tolerance_is_over_the_larger_figure` |
| The adder's speed target | the worst evaluate delay at tt that the target line takes | `test_adder_bench.py::test_worst_delay_and_precharge_are_the_largest_in_either_order`, `test_adder_bench.py::test_report_summary_is_the_worst_step_not_the_best` |
| The static hs anchor | the worst OpenSTA path, the larger delay (`block.hs_adder.worst_path`) | `test_hs_adder.py::test_worst_path_is_the_larger_delay_in_either_order` |

The other gates pick no worst, least or greatest value: each judges every item against its limit, or compares counts, files or texts: "DRC, every rule of the rules table, Magic `drc(full)` and the kit's KLayout deck"; "Cuts are exact squares"; "DRC of the block (merged GDS)"; "Unknown layers (a DRC zero means nothing on layers no deck knows)"; "LVS topology"; "LVS properties (W, L)"; "Functional levels after extraction (per output and vector)"; "Tie levels"; "Domino function after extraction (engine cells with a clk input)"; "Domino cells of the library after extraction: function"; "Solved cells reused"; "Skew"; "Committed views equal the regenerated ones"; "Signal met1 of every library cell"; "Signal pin holds an access point"; "The engine's larger cases stand clean"; "The engine imports nothing above it"; "LEF obstructions are the drawn shapes"; "Detailed routing of the block"; "Spec: corners"; "Spec: SDC"; "Spec: flow configs"; "Spec: Liberty headers"; "Mission items built (`amrail.mission`)"; "Project files"; "Unmet list"; "The adder's cells before layout: the wiring"; "Faults of G3H4I4, as patches"; "The structural adder in Icarus".

Picks that no gate judges, which a report prints or the build takes, are held the same way: the
drive of each instance of the adder (`block.adder_loads`: the smallest drive that meets the
effort, else the largest; a cell the largest that any of its outputs asks for),
`test_minmax.py::test_drive_rule_takes_the_smallest_drive_that_meets_the_effort`,
`test_drive.py::test_drive_rule_takes_the_largest_where_none_meets_the_effort`,
`test_drive.py::test_cell_takes_the_largest_drive_any_output_asks_for`; the stage times of
`reports/check_chain.md` (the earliest start to the latest end),
`test_minmax.py::test_stage_timing_spans_the_earliest_start_to_the_latest_end`; in
`reports/engine.md` a cell's least pad gaps when it does not pack and the maze that came
closest when it does not route, `test_minmax.py::test_why_not_packed_counts_each_pads_least_gap_and_its_base`,
`test_minmax.py::test_route_reports_the_maze_that_came_closest`; and the device that the damaged
copy "one device's W just past netgen's tolerance" widens (`verify.damage.pick_widening`: one
with a real step inside the tolerance, then the fewest steps past, then the fewest gates grown,
then the lowest, leftmost),
`test_minmax.py::test_widened_device_is_a_real_inside_step_then_the_fewest_steps_past`. Picks that only set a
simulation's length, a deck's size or a clamp (the widest pulse's stop time, the longest code
sequence, an interpolation index) feed no judged figure directly and are not listed.

## Removed and garbled inputs

Each gate of the first table, with its input removed (a file missing or empty, a report section
or summary left out) and, separately, truncated or garbled (a line cut in half, a number turned to
text, a header dropped): the check fails, raises an error naming the file (and line, where it
reads lines), or reports a finding; it never passes, never reads a zero and never skips.  The
tools stand in by their output text where the gate reads a log or report (the form they print);
a few cases run the tool on a damaged file.  `tests/test_project_files.py` holds this table
against the first one both ways.

| gate | input removed | input truncated or garbled |
|---|---|---|
| DRC, every rule of the rules table, Magic `drc(full)` and the kit's KLayout deck | Magic log: `test_garbled_a.py::test_magic_drc_log_removed_fails[*]`, GDS: `test_magic_drc_gds_removed_fails`; KLayout report and log: `test_klayout_report_removed_fails[*]`, GDS: `test_klayout_gds_removed_fails` (readers read: `test_magic_drc_log_read_as_magic_writes_it`, `test_klayout_report_read_as_klayout_writes_it`) | Magic log: `test_garbled_a.py::test_magic_drc_log_garbled_fails[*]`, GDS cut in half (Magic run): `test_magic_drc_truncated_gds_fails`; KLayout report and log: `test_klayout_report_garbled_fails[*]` |
| Cuts are exact squares | `test_garbled_a.py::test_cuts_gds_removed_or_truncated_fails[missing]`, `[empty]`, `[cell-left-out]` | `test_garbled_a.py::test_cuts_gds_removed_or_truncated_fails[truncated]` |
| Gate-contact channels (outer pads, pads in the other row's hole) | its Magic batch log: `test_garbled_a.py::test_magic_batch_log_removed_fails[*]`, `test_magic_batch_gds_removed_or_truncated_fails[missing]`, `[empty]`; KLayout: `test_klayout_report_removed_fails[*]`; LVS: `test_lvs_report_removed_fails[*]`, `test_lvs_netlist_removed_fails[*]` | `test_garbled_a.py::test_magic_batch_log_garbled_fails[*]`, `test_magic_batch_gds_removed_or_truncated_fails[truncated]`; `test_klayout_report_garbled_fails[*]`; `test_lvs_report_garbled_fails[*]`, `test_lvs_netlist_garbled_fails[*]` |
| DRC of every cell between taps and in abutment arrays | Magic batch log: `test_garbled_a.py::test_magic_batch_log_removed_fails[*]`, GDS: `test_magic_batch_gds_removed_or_truncated_fails[missing]`, `[empty]`; KLayout: `test_klayout_report_removed_fails[*]`, `test_klayout_gds_removed_fails` | `test_garbled_a.py::test_magic_batch_log_garbled_fails[*]`, `test_magic_batch_gds_removed_or_truncated_fails[truncated]`; `test_klayout_report_garbled_fails[*]` |
| All-pairs abutment | hs GDS: `test_garbled_a.py::test_abutment_hs_gds_removed_or_truncated_fails[missing]`, `[empty]`, `[no-shape]`, `test_abutment_no_hs_cell_with_a_layout_fails`; KLayout: `test_klayout_report_removed_fails[*]`; Magic batch: `test_magic_batch_log_removed_fails[*]` | hs GDS: `test_garbled_a.py::test_abutment_hs_gds_removed_or_truncated_fails[truncated]`; `test_klayout_report_garbled_fails[*]`; `test_magic_batch_log_garbled_fails[*]` |
| DRC of the block (merged GDS) | `test_garbled_a.py::test_magic_drc_log_removed_fails[*]`, `test_magic_drc_gds_removed_fails`, `test_klayout_report_removed_fails[*]`, `test_klayout_gds_removed_fails` | `test_garbled_a.py::test_magic_drc_log_garbled_fails[*]`, `test_magic_drc_truncated_gds_fails`, `test_klayout_report_garbled_fails[*]` |
| Unknown layers (a DRC zero means nothing on layers no deck knows) | GDS: `test_garbled_a.py::test_unknown_layers_gds_removed_or_truncated_fails[missing]`, `[empty]`, `[no-shape]`; the kit's sky130A.lyp: `test_unknown_layers_lyp_removed_or_garbled_fails[empty]`, `[no-layer-source]` | GDS: `test_garbled_a.py::test_unknown_layers_gds_removed_or_truncated_fails[truncated]`; lyp: `test_unknown_layers_lyp_removed_or_garbled_fails[cut-in-half]` |
| LVS topology | netgen report: `test_garbled_a.py::test_lvs_report_removed_fails[*]`; layout netlist (netgen run): `test_lvs_netlist_removed_fails[*]`; tap's .ext (stated test): `test_stated_connectivity_ext_removed_or_garbled_fails[ext-missing]`, `[ext-empty]` | `test_garbled_a.py::test_lvs_report_garbled_fails[final-line-cut-in-half]`, `[report-cut-in-half]`; `test_lvs_netlist_garbled_fails[device-line-dropped]`, `[port-order-garbled]`; `test_stated_connectivity_ext_removed_or_garbled_fails[equiv-line-cut]`, `[equiv-line-dropped]` |
| LVS properties (W, L) | `test_garbled_a.py::test_lvs_report_removed_fails[*]`, `test_lvs_netlist_removed_fails[*]` | `test_garbled_a.py::test_lvs_report_garbled_fails[property-errors-line]`, `test_lvs_netlist_garbled_fails[width-turned-to-text]`, `[width-off-by-2pct]`; the kit's netgen setup read for the W damage's tolerance, a tolerance line garbled or the device's block removed: `test_damage.py::test_netgen_tolerance_is_read_from_the_kit_setup`; a Magic `.ext` device line cut: `test_damage.py::test_ext_devices_and_parallel_widths` |
| Functional levels after extraction (per output and vector) | `test_garbled_a.py::test_functional_levels_removed_or_garbled_fail[empty-log]`, `[level-line-dropped]` | `test_garbled_a.py::test_functional_levels_removed_or_garbled_fail[level-turned-to-text]`, `test_functional_level_cut_in_half_names_the_log`, `test_ngspice_log_garbled_value_names_file_and_line[*]` |
| Tie levels | `test_garbled_a.py::test_tie_levels_removed_or_garbled_fail[empty-log]`, `[loaded-level-dropped]` | `test_garbled_a.py::test_tie_levels_removed_or_garbled_fail[unloaded-level-turned-to-text]`, `[unloaded-level-cut]` |
| Domino function after extraction (engine cells with a clk input) | `test_garbled_a.py::test_engine_domino_function_removed_or_garbled_fails[empty-log]`, `test_domino_function_removed_or_garbled_fails[empty-log]`, `[evaluate-level-dropped]`, `[t_eval-dropped]` | `test_garbled_a.py::test_engine_domino_function_removed_or_garbled_fails[evaluate-level-turned-to-text]`, `test_domino_function_removed_or_garbled_fails[evaluate-level-turned-to-text]`, `[log-cut-short]`, `test_domino_level_cut_in_half_names_the_log` |
| Domino cells of the library after extraction: function | `test_garbled_a.py::test_domino_library_without_a_bench_result_fails`, `test_domino_function_removed_or_garbled_fails[empty-log]`, `[evaluate-level-dropped]`, `[t_eval-dropped]` | `test_garbled_a.py::test_domino_function_removed_or_garbled_fails[evaluate-level-turned-to-text]`, `[log-cut-short]`, `test_domino_level_cut_in_half_names_the_log` |
| Domino delays by a second bench | waveform: `test_garbled_a.py::test_second_bench_waveform_removed_or_garbled_fails[file-missing]`, `[empty-file]`, `[header-only]`, `test_second_bench_waveform_not_written_fails`; delays: `test_second_bench_delays_removed_fail`, `test_keeper_library_without_a_keeper_result_fails` (no second bench result) | `test_garbled_a.py::test_second_bench_waveform_removed_or_garbled_fails[header-dropped]`, `[row-cut-in-half]`, `[value-turned-to-text]` |
| Clock pin capacitance by two methods | `test_garbled_a.py::test_clk_capacitance_removed_or_garbled_fails[none-printed]`, `[one-level-dropped]`; waveform: `test_second_bench_waveform_removed_or_garbled_fails[file-missing]`, `[empty-file]` | `test_garbled_a.py::test_clk_capacitance_removed_or_garbled_fails[one-level-turned-to-text]`, `[level-cut]`; waveform: `test_second_bench_waveform_removed_or_garbled_fails[row-cut-in-half]`, `[value-turned-to-text]` |
| hs cells beside the domino cells | hs Liberty: `test_garbled_a.py::test_hs_liberty_removed_or_garbled_fails[liberty-missing]`, `[cell-left-out]`, `[cell_rise-left-out]`; simulated delays: `test_hs_simulated_delays_removed_fail` | `test_garbled_a.py::test_hs_liberty_removed_or_garbled_fails[cell-cut-in-half]`, `[value-turned-to-text]` |
| Charge sharing | `test_garbled_a.py::test_keeper_measures_removed_or_garbled_fail[sharing-empty-log]`, `[sharing-line-dropped]`, `test_keeper_library_without_a_keeper_result_fails` | `test_garbled_a.py::test_keeper_measures_removed_or_garbled_fail[sharing-value-turned-to-text]`, `test_keeper_measure_cut_in_half_names_the_log[sharing]` |
| Stopped clock | `test_garbled_a.py::test_keeper_measures_removed_or_garbled_fail[hold-empty-log]`, `[hold-line-dropped]` | `test_garbled_a.py::test_keeper_measures_removed_or_garbled_fail[hold-value-turned-to-text]`, `test_keeper_measure_cut_in_half_names_the_log[hold]` |
| Inverter threshold and noise pulses | `test_garbled_a.py::test_keeper_measures_removed_or_garbled_fail[threshold-empty-log]`, `[threshold-line-dropped]`, `[pulse-empty-log]`, `[pulse-line-dropped]` | `test_garbled_a.py::test_keeper_measures_removed_or_garbled_fail[threshold-value-turned-to-text]`, `[pulse-value-turned-to-text]`, `test_keeper_measure_cut_in_half_names_the_log[threshold]`, `[pulse]` |
| Domino sizing rule | `test_garbled_a.py::test_domino_sizing_figures_removed_or_garbled_fail` (no figures, a corner's noise margin or verdict left out, a bench with an empty log) | `test_garbled_a.py::test_domino_function_removed_or_garbled_fails[evaluate-level-turned-to-text]`, `test_domino_keeper_noise_margin_removed_or_garbled_fails[noise-start-turned-to-text]` (the bench whose figures it reads) |
| Committed domino report | `test_garbled_a.py::test_committed_domino_report_removed_or_garbled_differs` (empty, a row dropped, a corner heading dropped) | `test_garbled_a.py::test_committed_domino_report_removed_or_garbled_differs` (a number turned to text, cut in half) |
| Solved cells reused | `test_garbled_a.py::test_solved_store_removed_or_garbled_fails[empty]`, `test_solved_cdl_removed_or_garbled_is_not_reused` (CDL missing) | `test_garbled_a.py::test_solved_store_removed_or_garbled_fails[cut-in-half]`, `[garbled]`, `[another-key]`, `[not-a-solution]`, `test_solved_cdl_removed_or_garbled_is_not_reused` (CDL garbled) |
| Clock-buffer drive | `test_garbled_a.py::test_clock_drive_removed_or_garbled_fails[empty-log]`, `[transition-dropped]`, `test_clock_drive_records_removed_fail` | `test_garbled_a.py::test_clock_drive_removed_or_garbled_fails[transition-turned-to-text]`, `[transition-cut]` |
| Skew | `test_garbled_a.py::test_skew_thresholds_removed_or_garbled_fail[empty-log]`, `[threshold-dropped]`, `test_skew_rows_removed_fail` | `test_garbled_a.py::test_skew_thresholds_removed_or_garbled_fail[threshold-turned-to-text]`, `[threshold-cut]` |
| Keeper noise margin (domino) | `test_garbled_a.py::test_domino_keeper_noise_margin_removed_or_garbled_fails[empty-log]`, `[noise-start-dropped]` | `test_garbled_a.py::test_domino_keeper_noise_margin_removed_or_garbled_fails[noise-start-turned-to-text]` |
| Liberty re-simulation | Liberty: `test_garbled_a.py::test_liberty_resimulation_lib_removed_or_garbled_fails[empty-file]`, `[every-timing-left-out]`; simulated values: `test_liberty_resimulation_values_removed_fail`, `test_liberty_resimulation_log_removed_or_garbled_fails[empty-log]`, `[measure-dropped]` | `test_garbled_a.py::test_liberty_resimulation_lib_removed_or_garbled_fails[cut-in-half]`, `[value-turned-to-text]`, `[row-cut-short]`; `test_liberty_resimulation_log_removed_or_garbled_fails[measure-turned-to-text]`, `[measure-cut]` |
| Committed views equal the regenerated ones | `test_garbled_a.py::test_committed_view_removed_or_garbled_is_stale[*-empty]`, `[*-last-line-dropped]` | `test_garbled_a.py::test_committed_view_removed_or_garbled_is_stale[*-cut-in-half]`, `[*-final-newline-dropped]`, `[*-number-turned-to-text]` |
| Solver width | `test_garbled_a.py::test_solver_width_input_removed_or_garbled_fails` (CDL missing), `test_solver_width_undecided_solve_fails` (undecided CP-SAT) | `test_garbled_a.py::test_solver_width_input_removed_or_garbled_fails` (a device line cut in half) |
| Tap distance | `test_garbled_b.py::test_tap_distance_removed[empty row/tap without its outline]` | `test_garbled_b.py::test_tap_distance_garbled[closing tap cut off/outline on another datatype]` |
| Signal met1 of every library cell | drawing: `test_garbled_b.py::test_signal_met1_removed[nothing drawn]`; spec.toml: `[spec [cells] removed]` | drawing: `test_garbled_b.py::test_signal_met1_garbled[poly removed]`; spec.toml: `[share limit as text]` |
| Signal pin holds an access point | `test_garbled_b.py::test_signal_pin_access_point_removed[LEF empty/pin A's port removed]` | `test_garbled_b.py::test_signal_pin_access_point_garbled[A's RECT cut in half/A's RECT number as text/PIN line without its name]` (the last fails today: `verify.lef_check.parse_lef` raises IndexError) |
| The engine's larger cases stand clean | `test_garbled_b.py::test_engine_cases_removed[report missing/empty report/the table's rows removed]` | `test_garbled_b.py::test_engine_cases_garbled[a row cut in half/the \|---\| line dropped/a DRC count as text]`, `test_engine_cases.py::test_a_garbled_report_names_file_and_line` |
| The engine imports nothing above it | `test_garbled_b.py::test_engine_imports_removed` (a module missing) | `test_garbled_b.py::test_engine_imports_garbled[an import line cut in half/a number as text in a statement]` |
| LEF obstructions are the drawn shapes | GDS: `test_garbled_b.py::test_lef_obstructions_removed[GDS missing/cell missing from the GDS]`; LEF: `[OBS removed]` | GDS: `test_garbled_b.py::test_lef_obstructions_garbled[GDS cut in half]`; LEF: `[OBS RECT cut in half/OBS LAYER line dropped]` |
| Pin access in OpenROAD | `test_garbled_b.py::test_pin_access_removed[both logs missing/the route log missing/a log empty/the summary removed]` (the last fails today: a second run without its summary passes `PinAccess.problems`); `test_lef.py::test_pin_access_report_one_item_past_is_the_only_finding[no-summary/no-run]` | `test_garbled_b.py::test_pin_access_garbled[cut before the run completes/a DRT-0073 line cut in half/#stdCellPinNoAp count as text]` (the last fails today: an unreadable count is left out by `verify.pin_access.read_report`); `test_lef.py::test_pin_access_report_one_item_past_is_the_only_finding[not-completed]` |
| Detailed routing of the block | `test_garbled_b.py::test_detailed_route_removed[no metrics file/empty metrics file/the count removed]`, `test_block.py::test_detailed_route_gate_just_past[missing]` | `test_garbled_b.py::test_detailed_route_garbled[cut in half/count as text/count as false/count as empty text/count negative]` |
| Dense domino region of the block | DEF: `test_garbled_b.py::test_dense_region_removed[COMPONENTS section removed/every component removed/UNITS line removed]`; config: `[AMRAIL_REGION removed from the config]`; LEF: `[the macro removed from the LEF]` | DEF: `test_garbled_b.py::test_dense_region_garbled[a component line cut in half/a component line dropped/a coordinate as text/an orientation garbled]`; config: `[the region box as text]`; LEF: `[a LEF SIZE as text]` |
| Pins on tracks (per pin; one finding per pin naming macro and pin, other pins silent) | `test_garbled_b.py::test_pins_on_tracks_removed[pin X removed/A's DIRECTION and USE removed/VPWR's port removed]`, `test_lef.py::test_one_pin_past_one_term_is_the_only_finding[*]` (no port, no pin) | `test_garbled_b.py::test_pins_on_tracks_garbled[X's RECT cut in half/A's DIRECTION misspelt/SIZE number as text/DIRECTION without its value]` (the last two fail today: `verify.lef_check` raises ValueError / IndexError naming neither macro nor line) |
| Spec: corners | `test_garbled_b.py::test_spec_corners_removed[spec.toml missing/empty spec/the corner tables removed]` | `test_garbled_b.py::test_spec_corners_garbled[a corner's header dropped/temperature as text/a line cut in half]`, `test_spec.py::test_a_bad_spec_is_refused` |
| Spec: SDC | `test_garbled_b.py::test_spec_sdc_removed[SDC missing/empty SDC/the clock removed]`, `test_spec.py::test_damaged_sdc_fails[early derate dropped/late derate dropped]` | `test_garbled_b.py::test_spec_sdc_garbled[period as text/a line cut in half/a derate as text/a period of nan]` |
| Spec: flow configs | `test_garbled_b.py::test_spec_flow_configs_removed[config missing/empty config/the RC rules line removed]`, `test_spec.py::test_damaged_flow_config_fails[seed dropped]` | `test_garbled_b.py::test_spec_flow_configs_garbled[the RC rules line cut in half/a variable reference cut/the seed as text]` |
| Spec: Liberty headers | `test_garbled_b.py::test_spec_liberty_headers_removed[<file>-empty file/operating_conditions removed/voltage_map lines removed]` | `test_garbled_b.py::test_spec_liberty_headers_garbled[<file>-cut in half/nom_voltage as text/nom_temperature as nan/the library line dropped]`, `test_spec.py::test_damaged_liberty_header_fails[*]` |
| Spec: Liberty limits | `test_garbled_b.py::test_spec_liberty_limits_removed[<file>-empty file/default_max_transition removed/a table's index_2 removed]`, `test_spec.py::test_liberty_limit_one_item_past_fails_inside_passes[*-max_capacitance-missing]` | `test_garbled_b.py::test_spec_liberty_limits_garbled[<file>-cut in half/default_max_transition as text/a max_capacitance as text/an index_2 value as text]` |
| Mission items built (`amrail.mission`) | `test_garbled_b.py::test_mission_items_removed[LEF empty/a corner's Liberty missing/Verilog models empty/hand CDL missing/timing view: Liberty missing/CI block netlist missing/CI block netlist empty]`, `test_mission.py::test_cell_view_check_names_the_one_view_missing[*]`, `test_adder_netlist_check_without_a_netlist` | `test_garbled_b.py::test_mission_items_garbled[a Liberty cut in half/the LEF MACRO line garbled/hand CDL cut in half/a Verilog module line garbled/timing view: Liberty cut in half]` |
| Project files | `test_garbled_b.py::test_project_files_removed` (git lists no file; fails today: `_scan` of `tests/test_project_files.py` passes on an empty listing) | `test_garbled_b.py::test_project_files_garbled[bytes that are no UTF-8/a line cut in half]` |
| Unmet list | `test_garbled_b.py::test_unmet_list_removed_file_missing`, `test_unmet_list_removed_rows_emptied` | `test_garbled_b.py::test_unmet_list_garbled[a line cut in half/a row's header dropped/a later row's header dropped/a release as text/the rows as a string]`, `test_policy.py::test_rows_need_every_field` |
| No skips | `test_garbled_b.py::test_no_skips_removed_counts_without_a_reporter` (a module skipped at collection, the terminal reporter absent) | `test_garbled_b.py::test_no_skips_garbled[no reason/a reason as text/a reason cut short]` |
| The adder's cells before layout: the wiring | `test_garbled_b.py::test_prelayout_wiring_removed[CDL missing/empty CDL/the .SUBCKT line removed]`, `test_prelayout.py::test_switch_level_refuses_an_output_without_inverter` | `test_garbled_b.py::test_prelayout_wiring_garbled[a device line cut in half/a width as text/the .ENDS line dropped]` |
| The adder's cells before layout: ngspice | `test_garbled_b.py::test_prelayout_ngspice_removed[empty report/cut before its first corner section/a corner's table removed]`, `test_prelayout.py::test_report_check_catches_a_bad_report[missing corner/missing cell]` | `test_garbled_b.py::test_prelayout_ngspice_garbled[cut in the middle of a row/a transistor count as text/a corner row cut to its cell name/a sweep width as text]`, `test_prelayout.py::test_report_check_catches_a_bad_report[garbled table]` |
| Faults of G3H4I4, as patches | `test_garbled_b.py::test_fault_patches_removed[patch missing/its hunks removed]`, `test_prelayout.py::test_a_fault_patch_without_its_check_line_is_refused` | `test_garbled_b.py::test_fault_patches_garbled[a hunk cut short/a --- line dropped/a hunk header garbled]`, `test_prelayout.py::test_a_fault_patch_that_no_longer_fits_is_refused` |
| Charge-sharing method against every ordered pair | report: `test_garbled_b.py::test_charge_sharing_removed[empty report/a library section removed]`, `test_sharing.py::test_garbled_report_gives_a_finding[row removed/library corner section missing/64-code corner section missing/no head]`; CDL: `test_garbled_b.py::test_charge_sharing_removed[CDL missing]` | report: `test_garbled_b.py::test_charge_sharing_garbled[cut in the middle of a row/a node voltage as text]`, `test_sharing.py::test_garbled_report_gives_a_finding[no result]`; CDL: `test_garbled_b.py::test_charge_sharing_garbled[CDL cut in half]` |
| The structural adder in Icarus | netlist: `test_garbled_b.py::test_adder_icarus_removed_netlist_missing`; models: `test_adder.py::test_icarus_without_a_model_file_gives_a_finding`; vvp output: `test_adder.py::test_icarus_broken_testbench_gives_a_finding[no summary line]`; tools: `test_icarus_without_the_tools_gives_a_finding` | netlist: `test_garbled_b.py::test_adder_icarus_garbled_netlist_cut_in_half`, `test_adder.py::test_icarus_netlist_that_does_not_compile_gives_a_finding`; vvp output: `test_adder.py::test_icarus_broken_testbench_gives_a_finding[a garbled summary line/two summary lines/a vector short]` |
| The structural adder's netlist | `test_garbled_b.py::test_adder_netlist_removed[empty netlist/every instance removed]`, `test_mission.py::test_adder_netlist_check_without_a_netlist` | `test_garbled_b.py::test_adder_netlist_garbled[cut in half/the module line dropped/a port width as text/an instance line cut in half]` |
| The adder at transistor level before layout | raw file: `test_garbled_b.py::test_adder_transistor_level_removed[raw file missing/raw file empty]`; report: `[the step table removed]` | raw file: `test_garbled_b.py::test_adder_transistor_level_garbled[No. Points as text/the variable list cut/the time vector renamed]`, `test_adder_bench.py::test_read_raw_refuses_a_text_file_and_a_short_one`; report: `test_garbled_b.py::test_adder_transistor_level_garbled[a step row cut in half/a delay as text]`; platform RC: `test_adder_bench.py::test_wire_estimate_reads_the_platform_and_refuses_a_garbled_file`; CDL: `test_netlist_refuses_an_unconnected_pin_and_a_missing_cdl` |
| The adder's figures against a second bench | netlist: `test_garbled_b.py::test_adder_second_bench_removed[netlist missing/empty netlist]`, `test_adder_recheck.py::test_garbled_netlist_is_refused_naming_the_file`; ngspice log: `[no measure printed]`; report: `[the tt step table removed]` | netlist: `test_garbled_b.py::test_adder_second_bench_garbled[netlist cut before .ends/an X card's subcircuit garbled]`; ngspice log: `[a measure cut short/a measure missing]`; report: `[a report delay as text]` |
| The adder's speed target | `test_garbled_b.py::test_adder_speed_target_removed[report missing-5 FO4/transistor-level section removed-5 FO4]`, `[report missing-9 FO4/transistor-level section removed-9 FO4]` | `test_garbled_b.py::test_adder_speed_target_garbled[the tt summary row's delay as text-5 FO4/the tt summary row cut in half-5 FO4]`, `[...-9 FO4]` (9 FO4: the same reading of the same row, which passes on the committed report, `test_speed_target_reads_the_report`) |
| The static hs anchor | netlist: `test_garbled_b.py::test_hs_anchor_removed[netlist missing/empty netlist/every instance removed]`; STA report: `[STA report missing/empty STA report/a path removed]`; Liberty: `[a cell's area removed]`; cell CDL: `test_hs_adder.py::test_cdl_counts_multipliers_and_a_missing_cell_raises`; tool: `test_sta_missing_from_path_raises` | netlist: `test_garbled_b.py::test_hs_anchor_garbled[netlist cut in half]`, `test_hs_adder.py::test_unparsed_netlist_statement_names_file_and_line`; STA report: `test_garbled_b.py::test_hs_anchor_garbled[STA report cut inside a path/an arrival as text]`, `test_hs_adder.py::test_report_without_arrival_line_names_the_report`; Liberty: `test_garbled_b.py::test_hs_anchor_garbled[a cell's area as text]`; cell netlist: `[a cell netlist cut before .ends]` |

## Unmet, skipped and waived checks

No check is skipped and none is waived. `amrail.pytest_policy` fails a run on any skip, however
it came about (`tests/test_policy.py::test_a_skipped_outcome_is_reported_as_a_failure`,
`test_a_run_that_counts_a_skip_fails`), and a check whose tool or
kit is missing fails and names what to install. A check not met today stays in the suite as a
listed miss: its row in `unmet.toml` gives the figure, its target, the value measured now and
its release, and its test runs as a strict expected failure, so the run fails as soon as the
test passes while the row is still listed (`tests/test_policy.py::test_a_listed_test`). Every
test of every row stands below, grouped by kind, with the reason it fails today; the measured
values are the rows' own (`make unmet`). `tests/test_project_files.py` holds this list against
`unmet.toml` both ways.

| unmet checks | release | why not met today | tests |
|---|---|---|---|
| CI on two CPUs within 60 minutes and 110 CPU-minutes | 1 | the last measured `.ci/run` on two CPUs took longer (`reports/test_times.md`): the ngspice characterisation of the domino cells, the OpenROAD runs of the LEF tests and the KLayout abutment arrays take most of it | `tests/test_project_files.py::test_ci_on_two_cpus_within_its_budget` |
| Liberty design limits equal the spec | 1 | the Liberty writer puts `default_max_transition` and each input pin's `max_transition` at the largest slew index, not the spec's 1.0 ns, and each output's `max_capacitance` at its largest load index instead of below it | `tests/test_spec.py::test_liberty_limits_match_spec[amrail__ss_100C_1v60.lib, amrail__tt_025C_1v80.lib]` |
| Mission domino cells with every view | 2 | the library's and2, or2, ao21 and GPK cells (both forms) have no Liberty view yet; the other cells have a hand CDL and no layout (`docs/domino.md`, "The adder's remaining cells") | `tests/test_mission.py::test_item_is_built[gpk_d1, gpk_d2, g3h4i4_d1, g3h4i4_d2, i4_d1, i4_d2, h8_d1, h8_d2, g70_d1, g70_d2, manchester3_d1, manchester3_d2, sum_select_d1, sum_select_d2, and2_d1, and2_d2, or2_d1, or2_d2, ao21_d1, ao21_d2, input_gate_d1, i3_d1, manchester3or_d1, carry_select_d1]` |
| Mission proofs after extraction | 2 | each check is written; beside_hs, noise_pulse and stopped_clock pass on the library's cells and wait for the cells it lacks; charge_sharing_h4, keeper_removed and a4_a1_swapped wait for a G3H4I4 layout (before layout they pass on the hand CDL: `reports/prelayout.md`, `tests/test_prelayout.py`); timing_views waits for the domino cells' Liberty views | `tests/test_mission.py::test_item_is_built[beside_hs, charge_sharing_h4, noise_pulse, stopped_clock, keeper_removed, a4_a1_swapped, timing_views]` |
| Mission blocks | 3, next | the checks of the wired, signed-off, timed and inventoried adder are not written; the CI block lacks the domino cells not built; the 16-bit carry-select adder and the single-rail carry come after the 8-bit block | `tests/test_mission.py::test_item_is_built[adder8_wired, adder8_signoff, adder8_timing, adder8_inventory, ci_block_every_cell, adder16_carry_select, single_rail_carry]` |
| Signal met1 of the library's domino cells | 2 | each draws signal met1 above its target (`spec.toml [cells]`), mostly the nets that join the two rows across the middle channel's line of gate contacts (`reports/engine.md`) | `tests/test_signal_met1.py::test_signal_met1_meets_target[and2_d1, and2_d2, ao21_d2, gpk_d1_g, gpk_d1_k, gpk_d1_p, gpk_d2_g, gpk_d2_k, gpk_d2_p, or2_d1, or2_d2]` |
| The charge-sharing method against every ordered pair | 2 | on `g3_d2_l` the method's worst pair misses the lowest node voltage over every ordered pair by more than its 2 mV tolerance at both corners (`reports/sharing.md`) | `tests/test_sharing.py::test_method_agrees_with_every_ordered_pair_on_the_64_code_cells` |
| DC noise margin of the adder's cells before layout | 2 | not measured: the domino bench's search holds one instance per (code, low rail), too slow on the Manchester halves, so `make prelayout` does not run it (`reports/prelayout.md`) | `tests/test_prelayout.py::test_report_holds_every_planned_cells_noise_margin` |
| gpk_d1's clustered placement on two pages | 2 | with the poly.7 rule for shared strips of different widths, CP-SAT's enumeration offers no two-page gate order for its p part | `tests/test_cluster.py::test_clustered_gpk_gate_nets_fit_two_pages` |
| Engine cases built clean | 2, 3 | the engine finds no packing and routing up to the widths it tries; `reports/engine.md` names where the nets fight | `tests/test_engine_cases.py::test_case_is_clean_in_the_report[g3h4_d1, manchester3_d1_h, sum_select_d1, sum_select_d2, carry_select_d1, carry_select_d1_x4, g3_d1_l_x4, g70_d1_c0_x4, g70_d1_c1_x4, h4_d1_h_x4, h4_d1_l_x4, i3_d1_h_x4, manchester3_d1_h_s2, manchester3_d1_l_s2, manchester3or_d1_h, manchester3or_d1_h_s2, manchester3or_d1_l_s2, sum_select_d1_x4]` |
| The adder's drive variants in the library | 3 | each has its CDL and Verilog model and passes before layout (`reports/prelayout.md`), and none is a library cell yet | `tests/test_drive.py::test_variant_is_in_the_library[input_gate_d1_x4, gpk_d1_g_x4, gpk_d1_p_x4, gpk_d1_k_x4, g3_d1_h_x4, g3_d1_l_x4, h4_d1_h_x4, h4_d1_l_x4, i3_d1_h_x4, i3_d1_l_x4, i4_d1_h_x4, i4_d1_l_x4, g70_d1_c0_x4, g70_d1_c1_x4, sum_select_d1_x4, carry_select_d1_x4, manchester3_d1_h_s2, manchester3_d1_l_s2, manchester3or_d1_h_s2, manchester3or_d1_l_s2]` |
| Keeper margins of the adder's new and widened cells after extraction | 3 | not run: none of these cells is a library cell, and `make domino` runs on library cells only | `tests/test_drive.py::test_changed_cells_meet_the_keeper_gates_after_extraction[tt_025C_1v80, ss_100C_1v60]` |
| The adder's evaluate delay at most 5 FO4 at tt | 3 | the worst evaluate delay before layout is above it (`reports/adder.md`, "The targets") | `tests/test_adder_bench.py::test_adder_evaluate_delay_at_most_5_fo4_at_tt` |
