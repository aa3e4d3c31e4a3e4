# Notes on the model (model/ldo.va), its bench `model` and the threshold curve

Each entry: what failed, why, and what was changed. Figures name the run that made them.

## How the bench takes its parameters
- The model's corner parameters come from block decks written by `python3 -m model.bench` in the
  run folder (extract/): the kit's unit resistor alone (res_corner, solved from its resistance at
  the corner's temperature with the kit's rsh, head and temperature coefficients); the detector
  with the bias cell at ISNS = 0 and 50 uA (ifix, mirror, MP3's on-resistance from V(N1) and
  V(INP)); pass_stage with sense_hold, GATE set by a bench amplifier for the load at VIN - VOUT
  equal to the string's VL there (ksense, isns0 through 10 and 50 mA); bias, error_amp,
  pass_stage and sense_hold at VIN 3.3 V and 50 mA with FB at 1.1636 V, VOUT 100 mV under 3.3 V
  where dropout is defined (Rpass, hence pf; with FB at 0 V too, printed only); the
  detector alone on 50 and 12.5 V/s windows around VL and VH at the 50 mA sense current,
  extrapolated to zero rate as the flag bench does (vos_do; its own hysteresis).
- rpass, ptc1, ptc2 at tt are the model's defaults, from `python3 -m model.bench --pass-tc` (the
  pass deck at -40, 27 and 125 C on the header and cells of a `signoff sim ... model --corner tt`
  run folder): 1.9280, 2.1783, 2.4681 ohm, so ptc1 = 1.570e-3/K, ptc2 = -2.171e-6/K^2. At each
  corner pf is the corner's Rpass over that curve at the corner's temperature.
- The kit's low resistor corner is 325 - 48 ohm/sq, not 325 - 45, and ss/ff move the poly width
  (sw_polycd): the bench's res_corner is the continuous value that gives the simulated unit, so
  those shifts fold into it (-1.010 at ff_hot, +0.936 at ss_hot: `signoff sim ... model`).
- The detector's own hysteresis, (VH - VL) less MP3's share I*(R0 - R0 || ron), is -0.06 mV at tt:
  its cross-coupled load at unity ratio has none. The model's latch needs some, so vhys_do takes
  at least 0.2 mV; it raises the model's VH by that much and leaves VL alone.

## Model operating point not found (NaN)
- **What**: the flag deck on the model stopped at its first `op` ("timestep too small" in the
  transient op) once the error amplifier's gain was lowered. Run: a by-hand deck of the model on
  the flag's VIN profile (build/model/t1.sp).
- **Cause**: the smooth current limit raised I/ilim to the real power 8: a negative I (VOUT over
  the drive during Newton's first steps) gave NaN.
- **Fix**: (I/ilim)^2 raised to the fourth, and then the limit on the sourcing part only (next
  entry).

## Operating point only by source stepping
- **What**: the model's `op` failed direct Newton, dynamic and true gmin stepping and was found by
  source stepping (`op` of the model alone at VIN 5 V, 50 mA, defaults).
- **Cause**: with the pass in its current limit, VOUT's only DC conductance is the divider's, so
  Newton's first step throws VOUT tens of kV off, then as far the other way: a two-sided limit
  saturates both ways. Any saturating shape (tanh, x/sqrt(1 + x^2)) did the same; a parallel
  conductance of 10 mS did not help.
- **Fix**: the limit acts on the sourcing part of the current only, as the regulator's clamp
  does; the reverse current flows through Rpass as through the PMOS in triode. Direct Newton
  converges.

## Timestep too small at ff_cold and ss_cold
- **What**: `signoff sim signoff/mobilerailguard.toml model --corner ff_cold` (and ss_cold) stopped
  in the model's flag run: "timestep too small ... trouble with node n.xdut.n1#implicit_equation_0".
- **Cause**: FAULT's release lag was written I = 1e-6*tau*ddt(V(rel)) with tau switching with the
  state, so OpenVAF made ddt's argument an implicit equation, which stalled where tau switched.
- **Fix**: a fixed capacitance and a conductance of 1e-6/tau; both corners then ran.

## VH 2 mV low at 50 mA, 2 mV high at 0.1 mA
- **What**: the model's VH at 27 C was 230.1 mV at 50 mA against 232.1 expected (I*(R0 + R1) + vos
  + hysteresis), and 42.1 against 39.9 at 0.1 mA (tools/threshold_curve.py points).
- **Cause, low**: MP3's share followed (1 - DO) linearly, and the latch's state saturates at about
  0.98, not 1, so MP3 still shunted R0 in dropout. Fix: MP3's conductance follows tanh(10*s),
  its gate swinging rail to rail: off to 1e-8 of on.
- **Cause, high**: the loop's state wound up in dropout and, on the flag's 1 V/ms rise, held VOUT
  above 3.3 V for 0.2 ms, so run 1 placed its slow VH window 70 mV too high and runs 2 and 3 read
  VH while VOUT was still settling. Fix: anti-windup, a conductance that holds the drive within
  10 mV of VIN in dropout.

## Trip deck: transient short of its stop time
- **What**: ss_hot stopped in the detector's trip run: "transient ends at 0.00199458 s, short of its
  stop time 0.00199458 s" (`signoff sim ... model --corner ss_hot`).
- **Cause**: the deck passed its stop time to `tran` through `$&`, which prints 6 digits, and wrote
  the full value to its meta file.
- **Fix**: the meta file's stop time is 10 us before the run's end.

## Dropout: model 88 mV, transistors 108 mV at tt
- **What**: with Rpass taken at GATE's lowest level (FB at 0 V: 1.763 ohm at tt) the model's
  dropout at 50 mA on the flag deck was 88.2 mV against the transistors' 108.2 mV, 70.0 against
  85.3 at ff_cold (`signoff sim signoff/mobilerailguard.toml model --corner C`, all five corners
  18 to 20% low).
- **Cause**: the error amplifier's floor follows its input level: with FB at 0 V its tail and EAO
  sit lowest and GATE is at 1.02 V, but where dropout is read (VOUT 100 mV under regulation) FB is
  1.1636 V and GATE 1.31 V (tt), so the pass resistance there is 2.18 ohm.
- **Fix**: Rpass from the same blocks with FB at 1.1636 V. Model against transistors, dropout at
  50 mA, same runs: tt 108.8 / 108.2, ss_hot 138.5 / 135.0, ss_cold 111.6 / 110.8, ff_hot
  111.2 / 110.5, ff_cold 83.9 / 85.3 mV. VL moved by 0.04 mV at most.

## Threshold curve
- `make threshold-curve` runs the flag bench's own deck (benches/flag.sp: 1 V/ms between 40 mV
  windows at 50 and 12.5 V/s, extrapolated to zero rate by measure.flag) on the model at its
  typical-corner defaults, VIN 5.0 V, ESR 50 mohm. The model's comparator has no rate lag, so the
  extrapolation changes its readings by microvolts only. 100 points in about 10 s at 3 ngspice at
  once; two runs gave the same CSV byte for byte.
