# Design review table

## 1 Findings

Each finding of the design review of the architecture (DR1 to DR28, DR38 and
DR39) is listed below with the test or run that shows its fix. A fix that
belongs to a part not built yet names that part.

| Finding | Subject | Shown by |
|---------|---------|----------|
| DR1 | offset counted as settling error | not built yet: the step bench, which subtracts the zero-input change |
| DR2 | DC feedback swamped by switch leakage | benches/ac.sp holds Vod at zero through 1e12 H servos and cmc through a CM servo clamped to the supply, and prints a failing gain, ugf and pm where Vod or the output common-mode error exceeds 1 mV at the operating point (tests/test_ac_bench.py `test_output_offset_just_past_limit_fails_all_figures`, `test_common_mode_just_past_limit_fails_all_figures`); benches/loop.sp holds the same operating point and prints failing values for its five figures in the same cases (tests/test_loop_bench.py); not built yet: the integ bench |
| DR3 | limits of the pass flag, failed measure voiding a sample | not built yet: the post script of the integ bench |
| DR4 | fault runs left out of the CI budget | the Budget record, section 1, holds the first measured entry (build, drc, lvs, pex, faults); the bench runs are not built yet |
| DR5 | slew step overdriving the output | not built yet: the slew bench |
| DR6 | a planted fault staying inside the limits | the search records the figures of the fault "input pair W halved" at the worst point in design/ota.toml (110.6 MHz at ss 1.62 V 125 C), and the faults check of `signoff run` read 109.8 MHz on the schematic, so the fault stays as an entry and integrator:faults:pair_width_halved_ugf lists it (OTA and switches, section 6) |
| DR7 | settling error expressions never compared with ngspice | the hand checks it starts from are in tests/test_settling.py: `test_equation_13_meets_equation_12_at_the_linear_limit` (a prefactor of Veff/Vnorm breaks it by a factor 2), `test_partial_slewing_by_hand`, `test_flat_part_is_log_of_error_over_pi` and `test_step_just_either_side_of_the_linear_limit` (Settling model and GB_norm study, section 5); the comparison with ngspice is not built yet: the tool-versus-ngspice test |
| DR8 | held-phase ac driven from inputs that p2 cuts off | benches/ac.sp injects a differential current at sump and sumn and then at outp and outn (tests/test_ac_bench.py `test_loop_figures_against_hand`); the loop bench takes the noise at the output and refers it to the input by Cs/CI (tests/test_loop_bench.py) |
| DR9 | default simulator accuracy against the settle limit | not built yet: the reltol study on the extracted netlist |
| DR10 | slew prediction tables at three corners only | the slew_prediction row of signoff/integrator.limits.toml runs at tt_1v80_27c with its reason; the slew bench is not built yet |
| DR11 | runs outside CI too long for an issue | not built yet: signoff/crossings.toml and make mc; the fault entries already live in signoff/faults.toml |
| DR12 | feedback DAC absent from the summing nodes | the case is shown by `tests/cases/review/run.sh dac_load` (Integrator loop cases, section 3); benches/ac.sp drives the Cs bottom plates to vdacp and vdacn through S4, so no DAC capacitance is added at the summing nodes; not built yet: the shared circuit include of the ac, step, integ and loop benches |
| DR13 | transmission gates without overdrive at 1.62 V | the switch case is shown by `tests/cases/review/run.sh switch_ron` at ss 1.62 -40, ss 1.62 125 and tt 1.8 27 (Integrator loop cases, section 4); the bootstrapped nfet_01v8 and the LVT transmission gate are characterised by the switch tables of the gm/ID tables document, section 3 (tests/test_switch_tables.py: `test_boot_against_operating_point`, `test_tgate_against_operating_point`, `test_junction_against_operating_point`, `test_gds_reads_low_against_terminals`); vcm and vcmi are stated in design/ota.toml (0.79 V and 1.35 V from the sizing search); the switches cell holds its bootstrap circuits (Bootstrap circuits, section 1); not built yet: the sample bench with its row integrator:spec:sample |
| DR14 | A beta product taken as the loop gain | the case is shown by `tests/cases/review/run.sh loopgain_ideal` (Integrator loop cases, section 2); benches/ac.sp takes ugf_mhz and pm_deg from the two-port loop gain and prints A beta only as abeta_mhz, which reads low (tests/test_ac_bench.py `test_loop_figures_against_hand`); the loop bench takes cm_loop_db and cm_pm_deg from the two-port loop gain at cmc and the output common mode; not built yet: the integ bench |
| DR15 | p2 switches inside the integration loop | the OTA model counts the S1 and S2 junctions at the summing node and S2 + S4 in series with Cs from the switch tables, and prints r_s2s4_worst_ohm (OTA model, sections 1 and 3); the sizing search sizes S1 to S4 with the OTA and holds S2 + S4 below 300 ohm at every point (168 ohm at worst, OTA and switches, section 3); the ac bench holds S2 and S4 as bootstrapped devices of the switches cell; not built yet: the switch terms of kahsettle/settling.py and the bootstrap circuits |
| DR16 | sample bench passing where the modulator fails | the sizing search holds the S1 + S3 time constant on Cs to 1.2 ns or less (0.22 ns at worst, OTA and switches, section 3); not built yet: the sample bench, which starts in p2 at the opposite full scale, samples levels from 0.55 V to 1.05 V and reads the charge after S1 opens |
| DR17 | CMFB switches on regular devices in their dead band | the `cmfb` cell switches Cr through LVT transmission gates (nfet_01v8_lvt 1/0.15 um and pfet_01v8_lvt 1/0.35 um, `design/cmfbn.tiles` and `design/cmfbp.tiles`; tests/test_maps.py `test_cmfb_gates_are_lvt_transmission_gates`), and the loop bench runs cm_step with the clocks running at every corner (OTA and switches, section 9) |
| DR18 | build-order steps needing parts not built yet | step 4 holds the switch tables of the gm/ID tables document, section 3 (tests/test_switch_tables.py: `test_boot_against_operating_point`, `test_tgate_against_operating_point`, `test_junction_against_operating_point`, `test_gds_reads_low_against_terminals`); step 5 holds the sizing search of the OTA and switch sizes (tests/test_search.py) and the integrator schematic of ota, caps and switches with the CM servo on cmc in benches/ac.sp (OTA and switches, sections 2 and 4) |
| DR19 | loop deck over its budget | the loop deck took 15.0 s of CPU at tt and 22 s on average over the 21 corners against its 60 s budget (Budget record, section 7) |
| DR20 | summing-node servo upsetting a clocked transient | every transient of the project cuts its DC servos and gate servos from their nodes 50 ps into the transient: benches/sizing/loop.sp.j2, benches/sizing/held_step.sp.j2 and benches/loop.sp, held to it by tests/test_schematic.py `test_transient_decks_open_their_servos` and its fault cases, and the held step read a disturbance below 1e-5 mV at tt and ss 1.62 V 125 C (`test_held_step_is_clean`); with the servos cut the sizing step at ss 1.62 V 125 C read tau 1.031 ns against the model's 1.014 ns (OTA model, section 4) |
| DR21 | bootstrapped gate without a DC level in a held phase | the bootstrap bench (benches/bootstrap.sp, `make boost`) measures the held gate-source voltage of each switch at the five table corners and writes the least ratio to VDD into benches/boost.inc (0.9517 to 0.9540, Bootstrap circuits, section 4); benches/ac.sp, benches/loop.sp and the held step of the model check hold the gates of S2 and S4 at their level plus that ratio times VDD (tests/test_bootstrap.py, tests/test_schematic.py `test_boost_levels_refuse_missing_or_garbled`) |
| DR22 | S2 bootstrap drawing charge from the summing node | the S1 and S2 bootstraps take vcmi as their level (`design/switches.floor`; tests/test_assemble.py checks the level and phase of each bootstrap instance); not built yet: the step bench at ff, 1.62 V, 125 C |
| DR23 | bootstrap devices overstressed at the clock edges | the bootstrap circuits exist, and a hand deck of them at the five table corners read up to 1.16 VDD on Mg1 and Mg3 of S1 at ss, 1.62 V, -40 C at turn-off (Bootstrap circuits, section 5); not built yet: the stress check of the sample bench, and the circuit change that brings the figure under 1.0 |
| DR24 | common-mode loop gain held down by the tail | the OTA model predicts cm_loop_db with the cascoded tail, and tests/test_schematic.py `test_cm_loop_matches_loop_bench` holds it within 1 dB of the loop bench at tt and ss 1.62 V 125 C; the loop bench reads cm_loop_db at every corner (OTA and switches, section 9) |
| DR25 | end-of-phase read catching a switching kick | benches/loop.sp reads cm_step_mv 0.1 ns before the falling edge of p2 (tests/test_loop_bench.py); not built yet: the step and integ benches |
| DR26 | CMFB static offset in cm_step, CMFB capacitors on the loop | the refresh level cmref comes from a replica of a quarter of one output branch with its tail share, whose counts the search holds exact (tests/test_search.py, tests/test_maps.py `test_replica_units_sit_in_the_arrays_they_copy`), and cmref sat within 0.2 mV of cmc at the held operating point at tt and ss 1.62 V 125 C; the cmc-side gates carry half-size dummies; the OTA model counts Cc + Cr in the output load and the CM loop (tests/test_ota.py); the loop bench reads cm_step_mv at every corner (OTA and switches, section 9) |
| DR27 | folding-branch current lost to mismatch | the OTA model predicts the sigma of the tail, source and folding-branch currents from the kit's mismatch parameters (tests/test_ota.py `test_threshold_sigma_by_hand`, `test_branch_sigma_by_hand`), and a 40-sample ngspice run outside CI read 8.6 uA against the model's 11.4 uA (OTA model, section 3); the sizing search keeps ugf and settle met with the folding-branch current 4 sigma low at ss 1.62 V 125 C (tests/test_search.py `test_shortfall_lowers_the_branch_by_four_sigma`, `test_branch_rows_just_past_each_bound`); not built yet: the integ bench for the yield row |
| DR28 | an instance's m not passed into the model's mult | the netlister writes each tile-map letter as one line with mult = N beside m = N (Tile maps, section 5), and the check refuses a line whose m and mult differ (tests/test_netlist.py, tests/test_assemble.py); the sizing deck writes mult = N beside m = N on each group (kahsettle/ota.py `device_line`); not built yet: `.option seed=N` in the integ bench |
| DR38 | group arrays that could not be tile maps | an array holds several sizes of one device type (the bootstrap NMOS maps hold the 1/0.15 um devices and the 4/2 um capacitors), the replica units are letters of the arrays they copy, the LVT devices are read in the `swarray`, `cmfbn` and `cmfbp` maps, and a device takes its count from its own key where its size group states none (Tile maps, section 4; tests/test_maps.py, tests/test_tiles.py) |
| DR39 | tiny gmin stalling transient operating points | the sizing decks and the loop bench keep ngspice's default gmin, and tests/test_schematic.py `servo_problems` refuses a deck that sets gmin for the whole run |

The three cases of the second review of the plan (DR12, the switch part of
DR13 and DR14) hold and are shown by the decks of Integrator loop cases,
sections 2 to 4. Each stays listed in signoff/pending
(kahsettle:miss:review-dac-load, kahsettle:miss:review-switch-overdrive and
kahsettle:miss:review-loop-gain-product) until the benches that carry its fix
exist.
