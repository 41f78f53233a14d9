# Settling model and GB_norm study

## 1 Model

The settling model (kahsettle/settling.py) is section 2 of "A Wideband
Low-Power Cascade Sigma-Delta Modulator Based on Considerations of the
Integrator Settling Behavior". It works on the half circuit in SI units, so
the input level is the output step of one side, Vnorm = Cs/CI vs. The
equations are coded as listed in the table below.

| Equation | Quantity | Function |
|----------|----------|----------|
| (1) | Ceq,cl = Cs + CGS + (Cs + CGS + CI) CL / CI | `ceq_closed_loop` |
| (2), (3) | tau = Ceq,cl / gm, SR = IBIAS / Ceq,cl | `time_constant`, `slew_rate` |
| (4), (5) | SR tau = Veff / 2, SR / GBW = pi Veff | `effective_overdrive`, `overdrive_from_rates` |
| (10), (11) | linear, partial slewing or out of range | `regime` |
| (12) | linear error exp(-pi GB_norm) | `linear_error` |
| (13) | partial-slewing error | `slewing_error` |
| | required GB_norm for an error, level and Veff | `required_gb_norm` |

`Integrator` holds Cs, CI, CL, CGS, gm, IBIAS and fs and gives Ceq,cl, the
feedback factor, tau, SR, GBW = 1/(2 pi tau), GB_norm = GBW/fs and Veff from
them. IBIAS is the current of one input device, which is the most that one
side can slew with when the tail is fully steered. That holds only while each
folding source carries at least the tail current, because otherwise a
cascode cuts off and one edge slews with less. Veff is defined by equation
(4) as 2 IBIAS/gm, which equals the overdrive only for a square-law device.
From measured rates it is SR/(pi GBW).

The first line of equation (13) in the paper divides by Cs vs where the step
Cs/CI vs is meant. The model follows the second and third lines with |Vnorm|
in the prefactor as well as in the exponent, so both signs of a step give the
same error. Equation (13) meets equation (12) at the linear limit
Vnorm = Veff/2.

Beyond the window of equation (11) the output slews for the whole phase. The
model then gives the part of the step that is not reached,
1 - pi GB_norm Veff / (2 |Vnorm|), which meets equation (13) at the edge of the
window. The paper does not cover that regime, and the classifier names it
out of range.

The behavioural modulator takes the same equations in array form.
`settling_errors` gives the error of each element of an array of steps, and
`finite_gain` gives the pole and the gain of a delaying integrator whose OTA
has a finite DC gain, from the charge balance at the summing node (see the
modulator study).

The required GB_norm is found by Brent's method on the logarithm of the
error, with an upper bracket that is doubled at most 40 times. The errors are
formed as logarithms, so an error far below the smallest double still
solves. A capacitance,
gm, IBIAS, fs or Veff that is missing, zero, negative, infinite or not a
number fails with the name of the input, and so does an error outside 0 to 1.

## 2 Study

The study gives the required GB_norm against the relative integrator input
level at 0.05, 0.1 and 0.5 % error with Veff = 200 mV, the conditions of
Fig. 2 of the paper. The level is |Cs/CI vs| over the full scale of one side,
0.25 V, which is the peak of each side at the modulator full scale of 1.0 Vpp
differential. Levels run from 0 to 1 in steps of 0.01. The command is given
below, and it writes gbnorm.csv (columns level, error_pct and gb_norm) and
gbnorm.png into build/settling.

    kahsettle settling --out build/settling

The table below was printed by that command on 2026-12-21 (2.4 s of wall
time). The last line is the hand figure ln(1/error)/pi.

| Level | 0.05 % | 0.1 % | 0.5 % |
|-------|--------|-------|-------|
| 0.0 | 2.419 | 2.199 | 1.687 |
| 0.2 | 2.419 | 2.199 | 1.687 |
| 0.4 | 2.419 | 2.199 | 1.687 |
| 0.5 | 2.428 | 2.207 | 1.695 |
| 0.6 | 2.450 | 2.229 | 1.717 |
| 0.8 | 2.517 | 2.296 | 1.784 |
| 1.0 | 2.605 | 2.385 | 1.872 |
| ln(1/error)/pi | 2.419 | 2.199 | 1.687 |

Each curve is flat up to the linear limit, level 0.4 (Vnorm = Veff/2 =
0.1 V), and rises beyond it. The command refuses to write a curve that falls
anywhere between neighbouring levels.

## 3 Reading for the integrator

The settle row steps 0.2 V differential, so each side moves 0.1 V at
Cs/CI = 1. That is level 0.4, exactly the linear limit at Veff = 200 mV. The
input pair of the hand estimate (tests/cases/ota/hand.toml) reaches only 147 mV at ss,
125 C, so the step partially slews there. `kahsettle settling --veff 0.147`
gives 1.703 at level 0.4 and 0.5 % against 1.687 for a linear step, which is
about 1 % more bandwidth.

The ugf row asks for a loop crossover of 100 MHz, GB_norm = 2 at 50 MHz. A
single-pole loop at that crossover leaves exp(-2 pi) = 0.187 % of a linear
step after the 10 ns phase (`linear_error(2.0)`). Finite gain adds its own
static error on top, 1/(A f) = 0.21 % by hand at 60 dB and a feedback factor
of 0.47, so the dynamic and static parts together take most of the 0.5 % of
the settle row.

## 4 Limits

The model has one pole. The resistance of S2 and S4 in series with Cs, the
folding-node pole and finite gain are left out, and the OTA model adds them
from its tables. The error expressions are checked by hand here only. Their
comparison with ngspice on the sized OTA (DR7) is not built yet.

## 5 Tests

tests/test_settling.py holds the checks listed in the table below.

| Test | Check |
|------|-------|
| `test_closed_loop_load_by_hand` | Ceq,cl = 1.7 pF for Cs = CI = CL = 0.5 pF and CGS = 0.1 pF |
| `test_unequal_capacitors_by_hand` | Ceq,cl = 0.78 pF, feedback factor 0.625 and the step Cs/CI vs for Cs = 0.25 pF, CGS = 0.05 pF, CI = 0.5 pF, CL = 0.3 pF |
| `test_loop_figures_by_hand` | tau = 1.7 ns, GBW = 93.62 MHz and Veff = 200 mV at gm = 1 mS and 100 uA |
| `test_model_outputs_keep_equations_4_and_5` | SR tau = Veff/2 and SR/GBW = pi Veff on the model's own outputs |
| `test_flat_part_is_log_of_error_over_pi` | flat part 2.42, 2.20 and 1.69 |
| `test_partial_slewing_by_hand` | equation (13) and the required GB_norm against hand figures, both signs, and a root above the first bracket |
| `test_full_slewing_by_hand`, `test_underflowing_errors_still_solve` | the full-slewing error and the solver where the error underflows |
| `test_equation_13_meets_equation_12_at_the_linear_limit` | continuity, which a prefactor of Veff/Vnorm in place of Veff/(2 Vnorm) breaks by a factor 2 |
| `test_step_just_either_side_of_the_linear_limit`, `test_window_of_equation_11` | each regime boundary from both sides |
| `test_required_gb_norm_never_falls_with_level`, `test_monotone_check_fails_on_a_falling_pair_in_both_orders` | monotone curves, unequal neighbouring levels in both orders |
| `test_bad_integrator_input_fails` and the tests after it | missing, negative, zero, infinite and garbled inputs |
| `test_study_writes_monotone_curves` | the study command, its CSV columns, flat parts within 1 %, the value at level 1.0 against a hand figure, and the PNG |
