Design review cases
===================

Cases from reviews of the plan that held, each with the run that showed it and what was changed.
Figures are from ``signoff sim signoff/mobilerailguard.toml flag --corner tt --at iload=...`` on the
schematic (2026-12-24), unless a case says otherwise.

Second review, case 1: ramp lag in the flag bench
-------------------------------------------------

**Case.** The dropout comparator's first stage integrates through the trip, so on a ramp of rate r
it answers late by sqrt(2*C*Vswing/(gm*r)). On the flag bench's slow ramp the late answer makes VL
read low and VH read high, so the hysteresis reads wide; and since the lag in volts grows as the
square root of the rate, a late VL used as the reference for the 1 V/ms FAULT delay makes that delay
read short.

**Held.** Yes, in kind; smaller than the case's estimate for this comparator. At 1 mA, tt, the
hysteresis read 7.24 mV at 50 V/s and 7.01 mV at 12.5 V/s; extrapolated to zero rate it is
6.78 mV, so the single 0.05 V/ms reading was 0.46 mV (7%) wide. The difference between the two
rates was 0.23 mV at 1 mA, 0.015 mV at 10 mA and 0.04 mV at 50 mA, under the 0.5 mV of review F4.

**Change.** The flag bench crosses both thresholds at two slow rates (0.05 and 0.0125 V/ms,
through 40 mV windows placed by a first 1 V/ms pass) and the post extrapolates VL and VH to zero
rate with V0 = (V3*sqrt(r2) - V2*sqrt(r3)) / (sqrt(r2) - sqrt(r3)). The static values give
``vl_mv``, ``hyst_mv`` and ``vl_ratio``, and the static VL is the reference from which
``fault_delay_us`` is timed on the 1 V/ms fall. The bench also prints the hysteresis at each rate
and their difference, and the post refuses a crossing (VL, VH or the dropout point) that did not
happen on the run's own slow ramp, so that a threshold outside its window is never extrapolated as
if it had been read slowly. A measurement test (tests/test_measure.py, flag extrapolation) feeds the post
synthetic runs with a known square-root lag and checks that it returns the static thresholds and the
true delay.
