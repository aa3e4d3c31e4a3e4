# Review table

Each finding of the design review of the plan (F1 to F8), the bench, figure or test that shows it,
and its state. "Run" is `signoff run signoff/mobilerailguard.toml` on the schematic, 2026-12-24,
all five corners (the figures below are from its spec/values.csv and its benches' posts); "tests"
is `python3 -m pytest tests`.

| id | finding | shown by | state |
|---|---|---|---|
| F1 | The OTA's standing input error pulls VOUT low | regulation and no_fault at every corner; the regulation bench prints vout_0ma_v, vout_25ma_v, vout_50ma_v | met: worst VOUT error 1.32% (ff_hot, 5.5 V); VOUT at 0/25/50 mA 3.313/3.300/3.297 V at tt 5.5 V, 3.343/3.313/3.308 V at ff_hot 5.5 V, 3.302/3.294/3.292 V at ss_cold 5.5 V; FB tap from sizing/ (F1 centring at 25 mA) |
| F2 | A feed-forward capacitor across the divider halves the DC gain or moves the crossover | phase_margin at 50 mA, both ESR; regulation | met: no feed-forward capacitor; phase margin 55.5 deg worst (ss_cold, 0.1 mA); at 50 mA 62.4 to 87.8 deg over the corners and both ESR; regulation 1.32% worst |
| F3 | VL/dropout under 1.1 at the cold corners | vl_ratio at 10 and 50 mA, every corner; the five-corner table in docs/design-notes.md | met: 1.46 (ff_hot, 50 mA) to 2.89 (ff_cold, 10 mA) |
| F4 | The comparator's delay on ramps: false hysteresis and a short FAULT delay | hysteresis and fault_delay rows; hyst_rate_diff_mv of the flag bench (hysteresis at 0.05 and 0.0125 V/ms); static thresholds by extrapolation (doc/design_review.rst, second review case 1); tests/test_measure.py flag extrapolation | met: the two rates agree within 0.21 mV at every corner and load (limit 0.5 mV); hysteresis 5.56 to 44.8 mV; fault_delay 0.30 to 1.90 us (stretch, 2 us) |
| F5 | no_fault counted only falling edges | tests/test_measure.py: crossings cases that start low, regulation run with FAULT low from t = 0 (counts 1); the planted fault tests/faults/fault_low_from_start.patch ([[fault]] in the sign-off) | met: tests pass; the planted fault fails no_fault in the run's faults check |
| F6 | A short transient or a wrong operating point measured as whole | tests/test_measure.py: truncated raw, garbled raw (three damages and the command line), wrong loop operating point (VOUT 1.5% off, EAO on either rail, clamp on); every post checks the stop time; the loop post checks VOUT within 1%, EAO 0.3 V inside its rails and the clamp's sense node within 0.5 V of VIN | met: tests pass; every loop run of the sign-off passed the operating-point check |
| F7 | The model could not hold 10% at the process corners | model_vl at every corner | not built yet: the Verilog-A model and its bench (signoff/pending) |
| F8 | The dropout flag can fire in current limit before the UV trip | uv_trip and uv_trip_mismatch; the uv bench's do_at_trip | met: do_at_trip = 0 and uv_at_trip = 1 at all five corners and all 60 mismatch samples; trip 94.21 to 94.30% over the corners, 93.97 to 94.69% over mismatch; current limit 92.5 to 104.7 mA |
