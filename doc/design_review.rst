Design review cases
===================

Every case that a review of mobilerailguard raised, with the case that fails, how severe it is, the
fix, and the test or run that covers it. F1 to F8 are the review of the plan (by reading, before the
first cut); "ramp lag" is the second review's case; R1 to R6 are the review of the first cut (its
benches run at nine corners and over 20 mismatch seeds). "Run" is the last
``signoff run signoff/mobilerailguard.toml``, whose figures the README's results table quotes;
"tests" is ``python3 -m pytest tests``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 20 8 25 20

   * - id
     - case
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The error amplifier's standing input error pulls VOUT low.
     - Every corner at 50 mA: VOUT 2 to 4% under 3.3 V, and the step's dip near the UV trip.
     - high
     - FB tap centres VOUT at 25 mA with the standing error included (sizing/plan.py,
       ``divider``); DC gain about three times the mid-band gain (error_amp's RA/RB string and CM).
     - rows regulation and no_fault at every corner; the regulation bench prints vout_0ma_v,
       vout_25ma_v and vout_50ma_v; project row regulation_mismatch (30 samples).
   * - F2
     - A feed-forward capacitor across the divider halves the DC gain or moves the crossover.
     - 50 mA with its zero at a third of the crossover: VOUT near 3.10 V, or 47 deg.
     - medium
     - No feed-forward capacitor.
     - rows phase_margin (0.1 to 50 mA, both ESR) and regulation.
   * - F3
     - VL/dropout under 1.1 at the cold corners.
     - 50 mA, ss_cold and ff_cold with VL set for 1.3 at ss_hot: 0.95 to 1.08.
     - high
     - m*R1 set from the regulator's own dropout at every corner (sizing/plan.py, ``detector``);
       R1 of 10 units centres the ratio between the corners, the crossings and 3-sigma mismatch.
     - row vl_ratio at 10 and 50 mA, every corner, on the extracted detector; project row
       vl_ratio_mismatch; doc/crossings.md.
   * - F4
     - The comparator's delay on ramps: false hysteresis and a short FAULT delay.
     - On a 0.2 V/ms ramp VL reads 2 mV early and VH 2 mV late; fault_delay near 2.5 us.
     - medium
     - The flag bench crosses both thresholds at two slow rates and extrapolates to zero rate
       (below, "ramp lag"); comparator tail of 10 uA.
     - rows hysteresis and fault_delay; the flag bench's hyst_rate_diff_mv; tests/test_measure.py
       (flag extrapolation).
   * - F5
     - no_fault counted only falling edges.
     - FAULT low from t = 0 gives 0 edges: a false pass.
     - high
     - fault_edges counts low intervals: falling edges, plus one if FAULT starts low.
     - tests/test_measure.py (crossings that start low); the planted fault
       tests/faults/fault_low_from_start.patch fails row no_fault.
   * - F6
     - A short transient or a wrong operating point measured as whole.
     - A transient that stops early with no error line; an operating point that fell back to a
       transient one.
     - high
     - Every post checks that the last point reaches the stop time; every AC bench checks its
       operating point before reading the phase.
     - tests/test_measure.py (truncated and garbled raw files, wrong operating points).
   * - F7
     - The model could not hold 10% at the process corners.
     - model_vl at ss_hot against ff_hot: VL follows the resistor corner by +13.8/-14.8%.
     - high
     - The model's R0 and R1 take the kit's sheet-resistance corner and temperature coefficients.
     - row model_vl; not built yet (signoff/pending).
   * - F8
     - The dropout flag can fire in current limit before the undervoltage trip.
     - VIN 4.4 V, current limit at 150 mA: VL near 1.0 V against 1.1 V of headroom.
     - medium
     - Current limit 70 to 130 mA; the uv bench reads DO at the trip.
     - rows uv_trip and uv_trip_mismatch; the uv bench's do_at_trip.
   * - ramp lag
     - The comparator integrates through the trip, so slow-ramp thresholds read wide.
     - At 1 mA, tt, one 0.05 V/ms reading was 0.46 mV (7%) wider than the static hysteresis.
     - medium
     - Two slow rates (0.05 and 0.0125 V/ms) and the square-root extrapolation
       V0 = (V3*sqrt(r2) - V2*sqrt(r3)) / (sqrt(r2) - sqrt(r3)); the post refuses a crossing
       off its slow window.
     - tests/test_measure.py (flag extrapolation, crossing off the window).
   * - R1
     - The current limit held only where the ilimit bench looks (VOUT 3.0 V).
     - VOUT shorted: 118 to 193 mA; VOUT at 0 V: 333 mA at VIN 3.3 V; 10 us start-up inrush near
       450 mA.
     - high
     - See the design notes, "Current limit in a short and at low VIN".
     - project rows current_max (VIN 3.0 to 5.5 V, VOUT 0, 1.5 and 3.0 V, every corner) and
       inrush (startup bench); locked rows current_limit and limit_margin.
   * - R2
     - VOUT overshoots when the regulator leaves dropout.
     - VIN 3.0 V, then 5.5 V in 1 us: +4.7% at ff_cold, 0 mA, above +3% for 11 ms.
     - high
     - See the design notes, "Overshoot on leaving dropout".
     - project rows recovery and recovery_fault (recovery bench at 0, 1 and 50 mA, every corner).
   * - R3
     - VL/dropout near its floor at a crossing.
     - 50 mA, slow transistors, low resistors, 125 C, 4.4 V: 1.155; -4% over 20 seeds.
     - medium
     - R1 from 9 to 10 units, sense mirror of twice the area (MN1 10 units, MN2 2 units): 1.29 at
       that crossing; 2.2% sigma at 50 mA over 30 seeds.
     - row vl_ratio on the extracted detector; project row vl_ratio_mismatch; doc/crossings.md;
       the design notes, "Flag margins over corners, crossings and mismatch".
   * - R4
     - Hysteresis near its floor at 1 mA.
     - ff_cold: 5.56 mV; -7% over 20 seeds.
     - medium
     - Kept centred (the window's two ends have equal room); the arithmetic is in the design notes,
       "Flag margins over corners, crossings and mismatch".
     - row hysteresis on the extracted detector; project row hysteresis_mismatch; the detector's
       own row detector_hysteresis.
   * - R5
     - Rows that the sign-off needs were missing: start-up, the inner loops, junction areas and
       wire loads.
     - A stability or start-up fault would pass CI.
     - high
     - Benches startup, sensehold and limitloop; ad, as, pd and ps on every MOS
       (tools/junctions.py); wire loads on GATE, EAO and the sense lines; 10 pF on the FAULT pin.
     - locked rows startup, startup_fault, sense_margin and limit_margin.
   * - R6
     - The project did not stand alone.
     - Cells and decks cited a plan outside the project; two documentation folders.
     - low
     - One doc/ folder; reasons beside devices; history in the design notes.
     - reading.

Ramp lag in the flag bench
--------------------------

**Case.** The dropout comparator's first stage integrates through the trip, so on a ramp of rate r
it answers late by sqrt(2*C*Vswing/(gm*r)). On the flag bench's slow ramp the late answer makes VL
read low and VH read high, so the hysteresis reads wide; and since the lag in volts grows as the
square root of the rate, a late VL used as the reference for the 1 V/ms FAULT delay makes that delay
read short.

**Held.** Yes, in kind; smaller than the case's estimate for this comparator. At 1 mA, tt, the
hysteresis read 7.24 mV at 50 V/s and 7.01 mV at 12.5 V/s; extrapolated to zero rate it is
6.78 mV, so the single 0.05 V/ms reading was 0.46 mV (7%) wide. The difference between the two
rates was 0.23 mV at 1 mA, 0.015 mV at 10 mA and 0.04 mV at 50 mA, under 0.5 mV.

**Change.** The flag bench crosses both thresholds at two slow rates (0.05 and 0.0125 V/ms,
through 40 mV windows placed by a first 1 V/ms pass) and the post extrapolates VL and VH to zero
rate. The static values give ``vl_mv``, ``hyst_mv`` and ``vl_ratio``, and the static VL is the
reference from which ``fault_delay_us`` is timed on the 1 V/ms fall. The bench also prints the
hysteresis at each rate and their difference, and the post refuses a crossing (VL, VH or the
dropout point) that did not happen on the run's own slow ramp.
