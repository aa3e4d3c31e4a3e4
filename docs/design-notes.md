# Design notes: failures met, their causes and their fixes

Each entry: what failed, why, and what was changed. Figures name the run that made them.

## Pass device as copies (m) or as one 6 mm finger
- **What**: a single 5 V PMOS instance wider than about 1010 um stops ngspice with "could not find
  a valid modelname"; the first draft worked round it with six copies (`m=6`).
- **Cause**: the kit's pfet_g5v0d10v5 models are binned by width per finger; copies made with `m`
  also share one mismatch draw, which is wrong for a device that is drawn as fingers.
- **Fix**: one instance, w=6000 nf=1000 (6 um fingers, the sense replica's own width). Checked at
  tt: the same drain current as six 1000 um copies to five digits (scratch op run, VSG 3.5 V,
  VDS 0.2 V: 0.3556 A for both).

## Flag bench: run files overwritten, meta files holding whole waveforms
- **What**: the flag deck's three runs wrote one file named `flag_run` instead of `flag_run1..3`,
  and the per-run meta files held thousands of lines.
- **Cause**: in ngspice a variable glued to text (`flag_run$run.raw`) is not substituted; and
  `let` after a transient puts the scalars into the transient's plot, so `wrdata` wrote them
  against its time axis.
- **Fix**: `flag_run{$run}.raw`, and `setplot new` at the start of each run so the scalars sit in
  a plot of their own.

## uv bench read DO and UV mid-edge
- **What**: on a behavioural stand-in the uv post read UV = 0 at the trip although UV had caused it.
- **Cause**: FAULT crosses 1.65 V while UV is still rising, so UV sampled at that instant is under
  VIN/2.
- **Fix**: DO and UV are read 5 us after FAULT's fall; VOUT keeps falling, so neither changes in
  between.

## uv_comparator: hysteresis too wide, tail starved, trip high at ff_hot
Block bench runs at tt and the four other corners (divider fed from a VOUT source, 0.1 V/ms ramps).
- **Hysteresis 1.76%** (rising trip 96.0%) in the first draft. Cause: the 5 V pair at W/L 6 was not
  in weak inversion (gm 40 uS at 2.5 uA) with 0.82 uA of hysteresis current. Fix: pair w=48 l=2 nf=4
  (same area) and a seven-unit stack (about 0.6 uA): 1.03% at tt.
- **Tail starved**: 0.25 V on its drain at tt, 0.18 V at ss_cold (4.4 and 4.1 uA). Cause: the long
  pair's gate-source voltage at VREF = 1.2 V. Fix: the l=2 pair (0.35 and 0.23 V; 4.6 and 4.4 uA).
  Still tight at ss_cold: a risk noted for the corner issue.
- **Falling trip 94.43% at ff_hot** and 2.9 uA through the inverter while UV = 1. Cause: the
  l=0.5 inverter's switching point and the hysteresis switch on the output node. Fix: inverter
  PMOS w=2 l=1, NMOS w=1 l=8, switch moved to the stack's foot: +0.9 mV at UVS, 5 nA.
- **Mismatch runs all alike**: `.option seed=N` after the kit header was ignored (the header's
  seed=1 came first). Fix for block benches: the seed option before the header.
