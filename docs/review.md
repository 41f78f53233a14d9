# Design review table

## 1 Findings

Each finding of the design review of the architecture (DR1 to DR11) is listed
below with the test or run that shows its fix. A fix that belongs to a part
not built yet names that part.

| Finding | Subject | Shown by |
|---------|---------|----------|
| DR1 | offset counted as settling error | not built yet: the step bench, which subtracts the zero-input change |
| DR2 | DC feedback swamped by switch leakage | not built yet: the DC servos of the ac, integ and loop benches |
| DR3 | limits of the pass flag, failed measure voiding a sample | not built yet: the post script of the integ bench |
| DR4 | fault runs left out of the CI budget | docs/budget.md holds the first measured entry (build, drc, lvs, pex, faults); the bench runs are not built yet |
| DR5 | slew step overdriving the output | not built yet: the slew bench |
| DR6 | a planted fault staying inside the limits | not built yet: the fault predictions of ota.py and the faults of the sized OTA |
| DR7 | settling error expressions never compared with ngspice | the hand checks it starts from are in tests/test_settling.py: `test_equation_13_meets_equation_12_at_the_linear_limit` (a prefactor of Veff/Vnorm breaks it by a factor 2), `test_partial_slewing_by_hand`, `test_flat_part_is_log_of_error_over_pi` and `test_step_just_either_side_of_the_linear_limit` (docs/settling-study.md, section 5); the comparison with ngspice is not built yet: the tool-versus-ngspice test |
| DR8 | held-phase ac driven from inputs that p2 cuts off | not built yet: the current injection of the ac and loop benches |
| DR9 | default simulator accuracy against the settle limit | not built yet: the reltol study on the extracted netlist |
| DR10 | slew prediction tables at three corners only | the slew_prediction row of signoff/integrator.limits.toml runs at tt_1v80_27c with its reason; the slew bench is not built yet |
| DR11 | runs outside CI too long for an issue | not built yet: signoff/crossings.toml and make mc; the fault entries already live in signoff/faults.toml |

The cases of the second review of the plan are entered in
doc/design_review.rst, and the three that hold are listed in signoff/pending
under kahsettle:miss.
