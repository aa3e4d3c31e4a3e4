# Over-temperature sensor (ot_sensor): first cut, failures and figures

Schematic only; all runs 2026-12-24 on branch `ot`. `S` stands for
`signoff sim signoff/mobilerailguard.toml`; every run with `--samples 0 -j 2` unless said.

## What was built

- cells/ot_sensor.spice: the plan's core (MA one unit w=40 l=4, MB eight units, bodies at GND),
  RP 5 and RT 23 units of res_high_po_0p35 l=20 (the reviewer's 26/5 became 23/5 because NC's
  quarter copy also flows in RT: VP = 2.25*I*RT), RTH one unit (4.3% of RT) shorted by MNH while
  OT = 0. Wide-swing cascoded PMOS mirror (three l=4 segments a device, no PMOS over l=4), MB's
  drain cascoded by MBC with its gate NC one strong-inversion VGS over VP. Comparator (pair w=20 l=2,
  tail from the core), NOR of the comparator and the bias check, inverter to OT. Start-up from a
  1/32 PB copy; bias check: a third of a mirror device against a w=2 l=10 NB device.
- benches/otsense.sp, measure/otsense.py, tests/test_otsense.py with tests/cases/otsense.json.
- signoff/mobilerailguard.toml: ot_sensor in the library and the model bench, the otsense bench,
  rows ot_trip, ot_hysteresis, ot_clear_125, ot_clear_125_mismatch, ot_fault_delay, ot_current,
  lost_reference, lost_bias.
- cells/ldo.spice: Xot in ldo and the three wrappers, fault_output's OT on net OT. The two planted
  faults' patches (tests/faults) follow the new lines.

## Failures met

- **Stack segments named after their cascode**: ngspice stopped with "device already exists" for
  XMP1C. Cause: segments XMP1a..c, and ngspice names are case-blind. Fix: segments XMP1_1..3.
- **Bisection read every run as set**: `let up = a > b` in the control block. Cause: `>` is
  output redirection in ngspice commands. Fix: `gt`. A string test (`if $run eq iq`) did not
  work either, so the last three runs are a numeric loop.
- **The trip read the release**: with `.ic v(xdut.out)=0` the first cut gave trip 148.2 C and
  release 142.5 C at tt (6 C of hysteresis against about 18 C expected). Cause: OUT held at 0 V,
  under the pair's tail node, drives MC2 backwards during the operating point; the tail is pulled
  to 0.1 V, MC1 and the load conduct hard, and the first microseconds of the transient set OT,
  which the hysteresis then holds at any temperature above the release. A DC sweep of VREF at
  145 C showed the comparator itself sound (trip at VP = VREF - 6 mV). Fix: OUT starts at 0.6 V,
  its own low level, above the tail (0.1 to 0.5 V).
- **Trip 173.5 C** with RT = 21 units (scratch run of the bench at tt). Fix: RT = 23: 156.4 C.
- **Current 4.4 uA** at 27 C with half-current copies for NC, NL and PC and a core-sized tail.
  Fix: quarter copies and a half-current tail: 3.25 uA.
- **VP steepens above 160 C**: 2.5 mV/K to 150 C, 3.8 mV/K from 150 to 170 C (tt, op); MB's
  current and its cascode's differ by 23 nA at 170 C (junction leakage of the large devices). It
  lies in every corner's bisection; it narrows the hysteresis near 170 C.
- **The 125 C and hot runs' current is noisy** (1 to 7 uA between steps at 0.05 us, nV on the kit's
  internal body nodes); iq_ua is the mean over the run's second half, at 27 C, where it is clean.
- **One otsense run stalled** under `S otsense --corner tt` (over 10 minutes in the 190 C run);
  the same run.sp by hand took 27 s, and every later run finished. Not reproduced.

## Figures

| figure | value | command |
|---|---|---|
| trip_c, five corners | 156.43 (tt, ff_hot, ff_cold), 149.04 (ss_hot, ss_cold) C | `S otsense --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2` |
| hyst_c, five corners | 13.90 to 14.93 C (release 142.53 / 134.12 C) | same |
| ot_at_125, five corners | 0 | same |
| fault_delay_us, five corners | 0.016 to 0.062 us | same |
| iq_ua | 3.25 uA (tt), 3.01 to 3.83 uA over the corners | same |
| trip at VIN 3.0 V | 160.29 C (tt), 160.29 C (ss_cold); hysteresis 13.67, 13.28 C | `S otsense --corner tt,ss_cold --samples 0 --at vdd=3.0 -j 2` |
| trip over 30 samples, tt | 146.93 to 164.51 C, sigma 4.43 C; ot_at_125 0 in all 30; hysteresis 11.7 to 15.6 C | `S otsense --corner tt --samples 30 -j 2` |
| quiescent (locked row, 80 uA) | 62.78 uA (59.53 before) | `S iq --corner tt --samples 0 -j 2` |
| lost_bias (50 us) | 7.71 (tt), 8.72 (ss_cold), 6.71 (ff_hot), 7.21 (ff_cold) us; ss_hot: no value, see below | `S lostbias --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2` |
| lost_reference (50 us) | 3.47 us at VREF 0 V; 300 us (missed) at 0.9 V, left to the coarse undervoltage trip | `S lostref --corner tt --samples 0 --at vref_end=0,0.9 -j 2` |
| regulation, no_fault | 1.005 %, 0 falling edges | `S regulation --corner tt --samples 0 --at vdd=4.4 --at esr=0.01 -j 2` |
| startup, startup_fault, inrush | 2.32 / 2.23 %, 0 edges, 125.8 / 143.1 mA (tt / ss_cold) | `S startup --corner tt,ss_cold --samples 0 --at iload=0.0 --at trise=1e-5 -j 2` |

## Open

- **lost_bias at ss_hot: OT set from the start.** The run does not start regulated: FAULT low at
  t = 0. Saving the sensor's nodes (a scratch copy of the lostbias deck under signoff) shows OT
  set at the operating point with VP = 1.2068 V, NG = 2.263 V, X low (RTH in), against VP =
  1.0985 V, NG = 2.119 V in the clear state; that state holds for the whole run, so at ss, 125 C,
  VIN 5 V the sensor has a second DC solution with OT set and the core's current 5% high. The same
  run.sp run by hand finds the clear state; with OT tied to GND the bench starts regulated (118 us,
  the old figure). A regulator powered up hot could so latch OT. Not analysed further: the next
  step is to find which branch carries the extra 5% (MA against MB) in that state.
- **Trip against VIN**: 3.9 C at tt (156.4 C at 5.0 V, 160.3 C at 3.0 V) and 11.2 C at ss
  (149.0 C at 4.4 V, 160.3 C at 3.0 V), against the plan's 2 C. Suspected, not verified: NC sits
  one strong-inversion VGS over VP (2.5 V at 160 C), so MP4C (NC's cascoded feed) loses its
  saturation at VIN 3.0 V, NC's share of RT's current falls and VP with it. No attempt made yet.
- **Mismatch**: sigma 4.43 C against the plan's 2.7 C; three sigma is +-13 C about 156 C, at the
  row's edges. The mirror (three w=5 l=4 segments, 60 um^2), the comparator pair (40 um^2) and MA
  (160 um^2) are the candidates; not split yet.
- **Not shown**: start-up at -40 C and VIN 3.0 V alone, and the start-up device's leakage at 170 C
  (the start-up bench at ss_cold, -40 C, 4.4 V releases FAULT once, which needs OT clear).
- tests/test_model.py::test_model_compiles_and_regulates fails here on OpenVAF's compile of
  model/ldo.va, which this branch does not touch; the model does not yet have OT.
