Design review cases
===================

Every case that a review of mobilerailguard raised, in one table: the failing case, how severe it
is, the fix, and the row, test or run that covers it.

- F1 to F8: the review of the plan, by reading, before the first cut. "ramp lag": the second
  review's case (the section after the table gives its figures).
- R1 to R6: the review of the first cut, its benches run at nine corners and over 20 mismatch
  seeds.
- P1 to P8: the review of the plan for the over-temperature sensor, the fail-safe flag and the
  release delay, made on the specification and that plan (design notes, part 1) alone, with the
  kit's models and scratch decks of the review's own, which are not in the project. P9 came from
  the lostbias bench, run before any circuit. The plan in the design notes is the changed one.
- S1 to S13: the review of the signed-off regulator (its cells, model, tests and documents, and
  runs where no row looked). S5 to S8 are the dropout detector's own repairs (its mirror's drains,
  its layout's matching and script), made with the drawing of the pass stage and the sensor
  (design notes, part 3, "Detector repairs"). The other rows' runs are ``signoff sim signoff/mobilerailguard.toml BENCH`` at the five corners,
  schematic but for the detector's extraction, 2026-12-24, unless the row names another.
- T1 to T3: runs beyond the sign-off's rows, at the five corners and four crossings, that found
  VOUT or FAULT disagreeing with the truth in ordinary use; their repairs were planned first
  (design notes, part 2). Q1 to Q7: the review of that plan, working its cases with
  ``signoff sim`` runs of the candidate cells. The plan in the design notes is the changed one.
- O1 to O4 and C1 to C2: the review of the operating points and loop breaks behind the sign-off's
  figures and of its CPU time (design notes, part 3, from "Flag bench: 139 of the sign-off's 194 core-minutes").

"Run" is the last ``signoff run signoff/mobilerailguard.toml``, whose figures the README's results
table quotes; ``S`` is ``signoff sim signoff/mobilerailguard.toml``; "tests" is
``python3 -m pytest tests``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The error amplifier's standing input error pulls VOUT low. Every corner at 50 mA: VOUT 2 to
       4% under 3.3 V, and the step's dip near the UV trip.
     - high
     - FB tap centres VOUT at 25 mA with the standing error included (sizing/equations.py,
       ``divider``); DC gain about three times the mid-band gain (error_amp's RA/RB string and CM).
     - rows regulation and no_fault at every corner; the regulation bench prints vout_0ma_v,
       vout_25ma_v and vout_50ma_v; project row regulation_mismatch (30 samples).
   * - F2
     - A feed-forward capacitor across the divider halves the DC gain or moves the crossover. 50 mA
       with its zero at a third of the crossover: VOUT near 3.10 V, or 47 deg.
     - medium
     - No feed-forward capacitor.
     - rows phase_margin (0.1 to 50 mA, both ESR) and regulation.
   * - F3
     - VL/dropout under 1.1 at the cold corners. 50 mA, ss_cold and ff_cold with VL set for 1.3 at
       ss_hot: 0.95 to 1.08.
     - high
     - m*R1 set from the regulator's own dropout at every corner (sizing/equations.py,
       ``detector``); R1 of 10 units centres the ratio between the corners, the crossings and
       3-sigma mismatch.
     - row vl_ratio at 10 and 50 mA, every corner, on the extracted detector; project row
       vl_ratio_mismatch; doc/crossings.md.
   * - F4
     - The comparator's delay on ramps: false hysteresis and a short FAULT delay. On a 0.2 V/ms ramp
       VL reads 2 mV early and VH 2 mV late; fault_delay near 2.5 us.
     - medium
     - The flag bench crosses both thresholds at two slow rates and extrapolates to zero rate
       (below, "ramp lag"); comparator tail of 10 uA.
     - rows hysteresis and fault_delay; tests/test_measure.py (flag extrapolation). The flag
       bench's hyst_rate_diff_mv (the hysteresis at its two rates) is printed but judged by no row:
       not covered.
   * - F5
     - no_fault counted only falling edges. FAULT low from t = 0 gives 0 edges: a false pass.
     - high
     - fault_edges counts low intervals: falling edges, plus one if FAULT starts low.
     - tests/test_measure.py (crossings that start low); the planted fault
       tests/faults/fault_low_from_start.patch fails row no_fault.
   * - F6
     - A short transient or a wrong operating point measured as whole. A transient that stops early
       with no error line; an operating point that fell back to a transient one.
     - high
     - Every post checks that the last point reaches the stop time; every AC bench checks its
       operating point before reading the phase.
     - tests/test_measure.py (truncated and garbled raw files, wrong operating points).
   * - F7
     - The model could not hold 10% at the process corners. model_vl at ss_hot against ff_hot: VL
       follows the resistor corner by +13.8/-14.8%.
     - high
     - The model's R0 and R1 take the kit's sheet-resistance corner and temperature coefficients.
     - row model_vl: 0.17 to 0.21% over the five corners (Run, with the three drawn blocks
       extracted); the planted wiring fault replica_drain_on_isns (the sense replica's drain on
       ISNS, past its cascode) makes it fail at every corner of Run (21.5 to 33.7%; design notes,
       "Three drawn blocks in the regulator's sign-off"). It replaced replica_outputs_merged,
       which stopped the model bench instead once the detector's mirror was cascoded.
   * - F8
     - The dropout flag can fire in current limit before the undervoltage trip. VIN 4.4 V, current
       limit at 150 mA: VL near 1.0 V against 1.1 V of headroom.
     - medium
     - Current limit 70 to 130 mA; the uv bench reads DO at the trip.
     - rows uv_trip and uv_trip_mismatch: the uv post refuses a trip with DO high or UV low at it,
       so either row fails on such a trip (tests/test_uv.py); do_at_trip itself is judged by no row.
   * - ramp lag
     - The comparator integrates through the trip, so slow-ramp thresholds read wide. At 1 mA, tt,
       one 0.05 V/ms reading was 0.46 mV (7%) wider than the static hysteresis.
     - medium
     - Two slow rates (0.05 and 0.0125 V/ms) and the square-root extrapolation V0 = (V3*sqrt(r2) -
       V2*sqrt(r3)) / (sqrt(r2) - sqrt(r3)); the post refuses a crossing off its slow window.
     - tests/test_measure.py (flag extrapolation, crossing off the window).
   * - R1
     - The current limit held only where the ilimit bench looks (VOUT 3.0 V). VOUT shorted: 118 to
       193 mA; VOUT at 0 V: 333 mA at VIN 3.3 V; 10 us start-up inrush near 450 mA.
     - high
     - The clamp's pull-up on EAO degenerated by 160 kohm (it beats the OTA's 5 uA at VIN 3.0 V,
       ss_cold); a foldback pair below VOUT of 1.1 V, where the replica's drain cannot follow; CL to
       GND so the clamp acts on a rising VIN. 92 to 127 mA over VIN 3.0 to 5.5 V, VOUT 0 to 3.0 V
       and the corners; inrush at most 140 mA (design notes, "Current limit in a short and at low
       VIN").
     - project rows current_max (VIN 3.0 to 5.5 V, VOUT 0, 1.5 and 3.0 V, every corner) and inrush
       (startup bench); locked rows current_limit and limit_margin.
   * - R2
     - VOUT overshoots when the regulator leaves dropout. VIN 3.0 V, then 5.5 V in 1 us: +4.7% at
       ff_cold, 0 mA, above +3% for 11 ms.
     - high
     - M7, an NMOS follower from VIN, pulls GATE up as soon as EAO rises; FAULT's release delay
       holds it low until VOUT is back inside 3% (design notes, "Leaving dropout" and "FAULT
       released with VOUT under 97% on leaving dropout"); the release now comes 10.84 to 11.23 us
       after VIN is back from a dip (dip bench at tt, 10 and 50 mA: ``signoff sim
       signoff/mobilerailguard.toml dip --corner tt --samples 0 -j 2``, 2026-12-25).
     - project rows recovery and recovery_fault (recovery bench at 0, 1 and 50 mA, every corner).
   * - R3
     - VL/dropout near its floor at a crossing. 50 mA, slow transistors, low resistors, 125 C, 4.4
       V: 1.155; -4% over 20 seeds.
     - medium
     - R1 from 9 to 10 units, sense mirror of twice the area (MN1 10 units, MN2 2 units): 1.28 at
       that crossing; 2.1% sigma at 50 mA over 30 seeds, 1.20 with 3 sigma.
     - row vl_ratio on the extracted detector; project row vl_ratio_mismatch; doc/crossings.md; the
       design notes, "Flag margins over corners, crossings and mismatch".
   * - R4
     - Hysteresis near its floor at 1 mA. ff_cold: 5.56 mV; -7% over 20 seeds.
     - medium
     - Kept centred: 5.62 mV at 1 mA (ff_cold) and 45.5 mV at 50 mA (ss_hot), 5.05 and 49.8 mV with
       3-sigma mismatch; the arithmetic is in the design notes, "Flag margins over corners,
       crossings and mismatch".
     - row hysteresis on the extracted detector; project row hysteresis_mismatch; the detector's own
       row detector_hysteresis.
   * - R5
     - Rows that the sign-off needs were missing: start-up, the inner loops, junction areas and wire
       loads. A stability or start-up fault would pass CI.
     - high
     - Benches startup, sensehold and limitloop (pass_stage split into pass_stage, sense_hold and
       current_limit so each loop opens at a port); ad, as, pd and ps on every MOS
       (tools/junctions.py); wire loads on GATE, EAO and the sense lines; 10 pF on the FAULT pin.
     - locked rows startup, startup_fault, sense_margin and limit_margin.
   * - R6
     - The project did not stand alone. Cells and decks cited a plan outside the project; two
       documentation folders.
     - low
     - One doc/ folder; no file cites a document outside the project; the cells touched here carry
       reasons beside their devices, history in the design notes. Every cell and deck now opens
       without a prose header (sections in capitals); sizing/ speaks of its own equations.
     - reading: a search of the project for citations of outside documents and case numbers, outside
       this file, finds none.
   * - P1
     - The PTAT core's source difference taken as UT*ln(K), free of the slope factor. The kit's 5 V
       NMOS moves its current with its source at 0.66 of the ideal slope: the sources differ by 1.47
       to 1.54 UT*ln(8); with the ideal RT/RP = 7.8, OT trips at 7 C.
     - high
     - RT/RP set from simulation (about 5.2); the slope factor's drift over temperature is in each
       corner's run; hysteresis 21 to 25 C for a 5% share.
     - project rows ot_trip and ot_hysteresis at every corner (otsense bench).
   * - P2
     - The trip's dependence on VIN. Plain PMOS mirror and uncascoded MB (scratch decks of the
       review of the plan, not in the project): trip 147 C at VIN 5.5 V, about 170 C at 3.0 V (the
       mirror's VSD 1.2 V against 3.7 V, MB's DIBL 9 C on its own).
     - high
     - Wide-swing cascode on the PMOS mirror and a cascode on MB's drain; the trip checked at VIN
       3.0, 4.4 and 5.5 V.
     - project rows ot_trip (every corner's VIN, 4.4 to 5.5 V) and ot_trip_vin, ot_hysteresis_vin
       (otsense bench at VIN 3.0 and 5.5 V, every corner).
   * - P3
     - The sensor and its bench above 168 C. pfet_g5v0d10v5 bins with W >= 2 and L >= 8 stop ngspice
       ("Vsat not positive") at 168 C and above, inside the bisection's range and near the row's 170
       C.
     - high
     - PMOS of L <= 4 um in the sensor (long devices as stacks of such segments); an aborted run is
       an error of the bench.
     - the otsense bench's bisection to 190 C at every corner; its post's tests of an aborted run.
   * - P4
     - The trip's mismatch budget. A mirror error e moves the trip by 0.98*e (4.2 C for 1%), not
       e/ln(K); the pair's mismatch acts against n*UT*ln(K), 1.6 C a sigma: 14 C at 3 sigma against
       8 C budgeted.
     - medium
     - Budget recomputed; the mirror sized for 0.5% sigma.
     - project row ot_clear_125 over 30 samples at tt; the trip's spread over the same samples in
       the design notes.
   * - P5
     - The coarse undervoltage trip's threshold (the fail-safe path as planned). A unit NMOS against
       a quarter-unit load trips 140 to 220 mV under NB (VOUT 2.11 to 2.65 V), so the sag of VREF to
       0.9 V (VOUT 2.48 V) is missed at tt and ff_hot.
     - high
     - First the NMOS at the bias diode's current density (trip at UVS = NB); then, since VOUT falls
       too slowly to any VOUT-based trip that NB's spread allows (75 us against 50 us), a check on
       VREF itself against NB: trip at VREF 0.95 to 1.13 V (design notes, "Lost reference flagged
       after 75 us").
     - project row lost_reference at 0 and 0.9 V of VREF, every corner; the planted fault
       reference_check_removed.
   * - P6
     - OT and a sagged reference. OT's trip scales with VREF: with VREF at 0.9 V it rises from 40 to
       50 C, so at the hot corners it masks a missing fail-safe path.
     - low
     - The planted fault is judged at every corner and fails where OT does not act (tt, cold).
     - the planted fault reference_check_removed, which must fail lost_reference.
   * - P7
     - The release delay's cost on the flag's hysteresis. The plan's sign was questioned (a late VH
       reads high) and the stated cap conflicts with "twice the gap" above 7.5 us.
     - low
     - The derivation is now in the plan: with the bench's square-root extrapolation a linear lag
       d*r turns into -d*sqrt(r2*r3), so the hysteresis reads low by d*25 V/s; twice the gap wins,
       and the measured gap (5.06 us) gives 10 us, under the cap.
     - row hysteresis at every corner, extracted.
   * - P8
     - The current budget. With the source difference of P1 the core draws 1.5 uA, not 1.0 uA; the
       sensor about 2.8 uA.
     - low
     - Budget restated; quiescent about 68.6 uA with the error amplifier's repair.
     - project row ot_current (at most 5 uA, tt); locked row quiescent.
   * - P9
     - A lost bias current. IBIAS opened while running (VIN 5 V, 10 mA, tt): NB decays slowly
       through the bias diode, the comparators starve, and FAULT falls 134 us after the opening
       (lostbias bench, `signoff sim signoff/mobilerailguard.toml lostbias --corner tt`,
       2026-12-24).
     - high
     - The sensor compares a copy of its self-biased core current with a long NB device and sets OT
       when the bias is gone; its own currents come from its core.
     - project row lost_bias, every corner.
   * - S1
     - FAULT stays high on a dead rail when VREF is lost. VREF from 1.2 V to 0 V in 10 us, VIN 5 V,
       10 mA: VOUT 0.43 V, FAULT 3.3 V at every corner.
     - high
     - uv_comparator checks VREF itself against the bias diode's VGS and raises UV below 0.95 to
       1.13 V of VREF; the over-temperature sensor also sets OT on a lost reference. FAULT low 0.79
       to 4.89 us after VREF starts to fall to 0 or 0.9 V; with IBIAS opened, 6.2 to 8.7 us, through
       the sensor's bias check (`signoff run signoff/mobilerailguard.toml`).
     - project row lost_reference (VREF to 0 and 0.9 V, every corner); planted fault
       reference_check_removed must fail it; row lost_bias (IBIAS opened).
   * - S2
     - Two FAULT low intervals for one VIN dip. VIN 5.0 to 3.35 V in 1 us at 10 mA, tt and ss_cold:
       DO clears 5.06 us (tt) while VOUT sags and sets again; FAULT released after 2.5 us in
       between.
     - medium
     - fault_output's release delay 2.34 Mohm against 7 pF, about 11 us (8.1 to 15.8 us over the
       corners): one interval at every corner, VOUT within 0.47% after the release (`signoff run
       signoff/mobilerailguard.toml`).
     - project rows dip_intervals and dip_recovery (3.2 and 3.35 V, 10 and 50 mA, every corner).
   * - S3
     - The error amplifier has no room for EAO and GATE towards VIN at zero load. ff_hot, VIN 5.5 V,
       0 mA: EAO 4.53 V, the mirror and the follower's source in triode, VOUT +1.34%; the loop
       bench's guard refused 4 of 18 zero-load runs.
     - medium
     - Mirror w=8 l=4 (VDSAT 0.19 to 0.28 V, 0.68 V over VDSAT there), FB moved to vernier node 22
       for its lower VSG; zero-load phase margin 84.6 deg at worst, all ten runs measured (design
       notes, "error_amp: tail headroom and room for EAO towards VIN").
     - project row phase_margin_zero_load (both ESR, every corner); rows regulation and
       phase_margin.
   * - S4
     - The error amplifier's tail starved at ss_cold. VIN 4.4 V: 17 mV of VDS over VDSAT, 4.33 of 5
       uA; its comment said "near 0.3 V".
     - medium
     - Tail of eight units from a local low-VDSAT diode fed from NB: 0.135 V over VDSAT at ss_cold
       from VIN 3.35 V up, -2.7 to +1.0% of its tt current; the comment gives the runs' figures. In
       dropout at VIN 3.0 V it has 0.02 to 0.06 V: there EAO's floor is the tail node.
     - rows regulation, startup, inrush and current_max, which see the tail's effect on VOUT and the
       currents, not its headroom; the operating-point table in the design notes ("error_amp: tail
       headroom and room for EAO towards VIN") is from a scratch deck that is not in the project,
       and no bench of the project reads the tail's VDS.
   * - S5
     - The detector's mirror reads high: MN2's drain (INP, near VIN - VL) sat 2.2 V above MN1's
       (its VGS), so the string carried 4.0 to 7.5% more than ISNS/5 with the corner and VIN.
     - medium
     - A cascode on each side, MNC1 (a diode over MN1) and MNC2, at equal density: MN2's drain
       sits at MN1's, and the string carries ISNS/5 within 0.04% from 1 to 50 mA at the five
       corners. R1 recentred by the arithmetic in the design notes: ten units stay (nine and
       eleven each fail one end of the VL/dropout window over corners, crossings and mismatch).
     - rows vl_ratio, vl_50ma, hysteresis and vl_ratio_mismatch, Run, on the detector's
       extraction; the 0.04% is from operating points of a scratch deck not in the project.
   * - S6
     - The comparator's cross-coupled load lay MPXA MPA MPB MPXB in one row: not common centroid,
       and a swapped pair passed every test.
     - medium
     - Each load split in halves and drawn XA A B XB XB B A XA.
     - tests/test_layout.py reads the drawn GDS's instances and holds the centroids of the four
       loads equal (and of MN1/MN2, MNC1/MNC2, the local diode and the stack, MNP/MNN); a unit
       moved breaks it. LVS of ``signoff run signoff/dropout_detector.toml``.
   * - S7
     - The fixed share and the tail mirrored the bias cell's NB diode outside the drawn block:
       1 mV between them moves the hysteresis by 0.8%.
     - medium
     - A local diode of two units in the sense array, fed by a copy from PB; the detector takes PB
       in place of NB. Through PB the share follows VIN by at most 4% across the flag's band
       (ff_cold), and its spread over mismatch grew (3 sigma 18.0% of the hysteresis at 1 mA,
       from 10.2%), which the margin at the corner absorbs (design notes).
     - rows hysteresis, hysteresis_mismatch and quiescent, Run; detector_hysteresis,
       ``signoff run signoff/dropout_detector.toml`` (the detector fed by the bias cell's PB).
   * - S8
     - About 150 of layout/dropout_detector.py's 457 lines were a general channel router.
     - low
     - Routes drawn by the block's own placement: each row's nets on tracks in a fixed order above
       it, trunks placed by the floorplan with A and B, INP and VOUT mirrored about the pair's
       centre.
     - reading layout/dropout_detector.py; DRC and LVS of ``signoff run
       signoff/dropout_detector.toml``.
   * - S9
     - One-sided worst picks pass every test. measure/regulation.py and measure/startup.py counting
       only overshoot, and the datasheet's worst_by and worst_text keeping the first record or
       swapping min and max, left every test passing.
     - medium
     - Cases with a 2.5% dip and a 1% peak and a 2.5% peak and a 1% dip, each in both orders, and
       records out of order (tests/cases/worst_picks.json).
     - tests/test_worst_picks.py: each of those one-sided changes, made to a copy of the code, fails
       it.
   * - S10
     - The error budget's term 1 is labelled as the pass device's and its room ignores the
       crossings. Term 1 was the whole ratio's move at the corners (the pass device alone moves
       -19.8 / +26.8% at 50 mA); the room, +42.5% above 1.1, left out the crossing where the ratio
       is 1.284.
     - low
     - Term 1 named for what it is, with the pass device's own share beside it; the budget bench
       runs at the four crossings too and the room is stated over corners and crossings.
     - doc/error-budget.md (`make error-budget`); tests/test_error_budget.py.
   * - S11
     - The model's loop is fixed in the model, not taken from the cells, and reads VOUT 2.7% off
       on the regulation deck. The datasheet's threshold curve and the README left its scope
       unsaid.
     - low
     - The README and the datasheet state that the model is for the flag's static thresholds (VL,
       VH, dropout, the undervoltage and over-temperature trips) and not for regulation, steps,
       stability or a lost reference.
     - reading: README, "Model, threshold curve, error budget and datasheet"; the datasheet's
       application note "The behavioural model".
   * - S12
     - Documents out of date. This file cited sizing/plan.py (now sizing/equations.py); the
       detector's comment gave VL/dropout near 1.45 at the lowest corner or crossing where the runs
       give 1.284; the design notes' first entry still gave the pass device as w=6000 nf=1000.
     - low
     - Each mended; the first entry is marked superseded by "Replica ratio at the process corners".
     - reading.
   * - S13
     - The pins tables gave VREF as 1.2 V alone, yet the reference check trips near 1.185 V at
       ss_lowrc_hot: a slightly low reference holds FAULT low.
     - low
     - VREF's accuracy stated in both pins tables and the reference note.
     - reading; refsag bench.
   * - T1
     - Wind-up after a zero-load power-up: the regulator cannot sink, the power-up's overshoot holds
       EAO at its rail and GATE at VIN for milliseconds. 0 to 50 mA in 1 us, 300 us after a 10 us
       power-up at zero load: VOUT 3.887% low at ss_hot, 12 of 20 points over 3% (``S loadstart``),
       FAULT high.
     - high
     - A 1:10 replica of the pass device (MZ, in pass_stage) against 44 to 70 nA: when the pass
       device carries under a fifth of its least zero-load current, MK clamps EAO there and a 150 uA
       sink takes VOUT's overshoot away; no current otherwise.
     - project rows loadstart and loadstart_fault (every corner, VIN 4.4 and 5.5 V, both ESR); over
       mismatch, not a row: signoff/pending, loadstart_mismatch.
   * - T2
     - A sagging reference: VOUT follows VREF and the undervoltage comparator with it. VREF 1.2 to
       0.9 V at 0.15 V/ms, 10 mA: VOUT under 2.97 V with FAULT high for 158.8 us at tt (``S
       refsag``); the former check tripped at VREF 0.954 to 1.136 V.
     - high
     - The check compares VREF with a yardstick of its own: one branch of the sensor's PTAT core
       through units of the sensor's resistor, plus an NMOS diode's VGS; its own hysteresis.
     - project rows refsag and refsag_release (every corner), no_fault_mismatch (VREF 1.2 V, 30
       samples); lost_reference; the planted fault reference_check_removed.
   * - T3
     - The over-temperature trip at VIN 3.0 V. otsense at VIN 3.0 V: trip 161.7 C at tt against
       156.8 C at 5 V; the quarter copy's cascode MP4C in triode (0.149 V against 0.318 V); 30
       samples up to 168.7 C.
     - medium
     - NC's copy long and without a cascode, MCD wider, the mirror pair four times the area: 0.7 C
       over VIN 3.0 to 5.5 V, mismatch sigma 1.9 C.
     - project rows ot_trip_vin, ot_hysteresis_vin (VIN 3.0 and 5.5 V, every corner) and
       ot_trip_mismatch (3 sigma of 30 samples at VIN 3.0 and 5.5 V).
   * - Q1
     - The yardstick's copy did not follow the sensor's new mirror. The sensor's repaired mirror
       with the check's former copy: the trip 26 to 38 mV up; one of 30 samples at ff_hot held FAULT
       low at VREF 1.2 V.
     - high
     - The sensor's geometry landed first; the copy is MP2's lines (six w=10 l=4 and a cascode).
     - rows refsag, refsag_release and no_fault_mismatch; ``S refsag --samples 30`` at the five
       corners (design notes, "Reference check on the merged sensor").
   * - Q2
     - A device outside the specification's list. The plan's yardstick used the kit's vertical PNP;
       the specification names nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1.
     - high
     - The PNP refused; the CTAT term is an NMOS diode's VGS, the check centred in its window.
     - reading: cells/uv_comparator.spice; the crossings' margin stands open in the design notes.
   * - Q3
     - The sensor's own current with the copy. A copy of two branches took ot_current to 4.90 uA at
       tt (limit 5).
     - medium
     - A copy of one branch: 4.07 uA.
     - project row ot_current (tt); locked row quiescent.
   * - Q4
     - The window's lower margin shown at tt only. Worst corner less 3 sigma 1.8 mV over the 1.093 V
       floor, sigma from 30 samples at tt.
     - medium
     - The fall and the release centred in the window; samples run at all five corners.
     - ``S refsag --corner tt,ff_cold,ss_cold,ss_hot,ff_hot --samples 30``: fall 1.128 to 1.162 V,
       release at most 1.186 V (design notes); not a row.
   * - Q5
     - The wind-up plan's figures made without signoff's start-up file. Scratch runs without
       ``ngbehavior=hsa``: 2.444% at ff_hot where ``S loadstart`` gives 2.712%.
     - medium
     - Every figure from ``S`` runs.
     - row loadstart; design notes, "Wind-up after a zero-load power-up (loadstart)".
   * - Q6
     - The clamp leaves the power-up's overshoot itself. VOUT 3.351 V before the step at ff_hot
       (1.55% of the 3%); mismatch of about 1% left some dice over 3%.
     - medium
     - A 150 uA sink on VOUT, switched by the same replica while the pass device carries under its
       threshold; no current at the zero-load operating point (1 nA at most).
     - row loadstart (2.58% at worst); over 30 samples at ff_hot, 2 samples over 3%:
       signoff/pending, loadstart_mismatch.
   * - Q7
     - A pass-device replica outside the pass stage. MZ planned in error_amp, away from the pass
       fingers it must match.
     - low
     - MZ in pass_stage, its drain X a port of pass_stage and error_amp.
     - reading: cells/pass_stage.spice; the drawn pass stage (signoff/pending, pass_stage_drawn).
   * - O1
     - Operating points that ngspice found only as its transient fallback: 19 sign-off runs in a
       fresh-clone CI (flag, ilimit, recovery, regulation samples) took figures from a 10 us
       snapshot, and 20 points of the crossings had none.
     - high
     - Every post refuses a run whose log shows the fallback (measure.common.check_dc_points, in
       every post's main, the model bench's own runs and the error budget's); the flag, ilimit and
       recovery benches start from a power-up, as the regulation bench does.
     - tests/test_dc_points.py; the last run: no post refused a run (every row measured); make
       crossings (doc/crossings.md).
   * - O2
     - The loop post checked op, but ac solves its own operating point: a fallback in ac could give
       a phase margin from a current-limited start that passes.
     - high
     - The loop closed in DC (the break a 0 V source in series, with a shunt current source for
       the second AC run); each AC run's own operating point kept (``keepopinfo``) and checked by
       the post; gmin stepping with up to 2,000 Newton iterations a step (``itl2=2000``), in steps
       of 2, without which 8 of the 108 points of the five corners and the crossings fell back;
       the post refuses a fallback in either run.
     - tests/test_dc_points.py (a fallback in the second of two analyses), tests/test_measure.py
       (the second run's point off); ``signoff sim`` of the loop and sensehold benches at the five
       corners and the four crossings (126 of 126 points, no fallback); the last run, rows
       phase_margin, phase_margin_zero_load and sense_margin.
   * - O3
     - An otsense run stalled at 167.5 C (every 0.69 ns step rejected) ran into signoff's 30-minute
       time-out.
     - medium
     - ``.option chgtol=1e-13`` in the deck; every otsense run stops after 5,000 time points (2.5
       times the most any run takes at the five corners) and its post then fails.
     - tests/test_otsense.py (a run stopped at the bound fails); a scratch copy without chgtol at tt,
       VIN 5.5 V, sample 30 stopped 17 s after it started.
   * - O4
     - Loop benches opened at a gate dropped its load: sense_margin read 68 deg at 0.1 mA, against 49.
     - medium
     - Middlebrook's double injection in both benches.
     - tests/test_measure.py (a known two-pole loop); rows sense_margin, phase_margin.
   * - C1
     - ``.ci/run`` took 194 core-minutes of CPU, 139 of them in the flag bench's 105 runs: a CI
       machine with two cores would not finish in 120 minutes.
     - high
     - The flag bench in a fifth of the time steps (narrow windows placed by a 1 V/ms pass, 0.1 mV a
       step, FAULT's delay on a 20 ns grid of breakpoints only through its fall) and from a
       power-up instead of four operating points; tools/bench_time.py prints the minutes per bench.
     - ``.ci/run`` prints its CPU time and the minutes per bench at its end: 89.1 core-minutes in a
       fresh clone at eb85f6e (design notes, "Flag bench: 139 of the sign-off's 194 core-minutes").
       With the three drawn blocks, 99.8 at 756bd36; at 20408d2 and fca1377, on a slower
       machine, 318.7 and 259.2 (design notes, "Sign-off on a slower machine: 318.7
       core-minutes"); at bb8fe40, with the double-injection loop benches, 110.3.
   * - C2
     - The faster flag bench must keep the figures at tt: VL, VH and dropout within 0.5 mV and
       fault_delay within 0.05 us of the previous bench's.
     - medium
     - VL and VH within 0.13 mV and dropout equal at 1, 10 and 50 mA; fault_delay +0.044,
       -0.116 and +0.076 us, since the previous figure started from the fallback near VL, and the
       delay depends on how VIN comes near VL and moves by 0.2 us with changes of the equations
       alone.
     - ``signoff sim signoff/mobilerailguard.toml flag --corner tt --at iload=0.001,0.01,0.05``;
       fault_delay's shift is open (signoff/pending, flag_delay_shift).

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
through windows of 20 and 30 mV placed by a first 1 V/ms pass) and the post extrapolates VL and VH to zero
rate. The static values give ``vl_mv``, ``hyst_mv`` and ``vl_ratio``, and the static VL is the
reference from which ``fault_delay_us`` is timed on the 1 V/ms fall. The bench also prints the
hysteresis at each rate and their difference, and the post refuses a crossing (VL, VH or the
dropout point) that did not happen on the run's own slow ramp.
