# Design notes: failures met, their causes and their fixes

Each entry: what failed, why, and what was changed. Figures name the run that made them.

## Pass device as copies (m) or as one 6 mm finger
- **What**: a single 5 V PMOS instance wider than about 1010 um stops ngspice with "could not find
  a valid modelname"; the first draft worked round it with six copies (`m=6`).
- **Cause**: the kit's pfet_g5v0d10v5 models are binned by width per finger; copies made with `m`
  also share one mismatch draw, which is wrong for a device that is drawn as fingers.
- **Fix**: one instance, w=6000 nf=1000 (6 um fingers, the sense replica's own width). Checked at
  tt with a scratch operating point (VSG 3.5 V, VDS 0.2 V): one w=6000 nf=300 instance and six
  w=1000 nf=50 copies each drew 0.1778 A.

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

## Detector threshold: VL/dropout 5.7 at 10 mA, tt (review F3)
- **What**: with R1 = 19 units (m*R1 = 5.9 kohm, the plan's first number for VL near 0.36 V at
  50 mA) the flag bench gave VL/dropout = 5.66 at 10 mA, tt, over the 5.0 limit.
- **Cause**: the pass device is stronger than the plan assumed: dropout at 50 mA is 86 to 135 mV
  over the corners (dropout bench), not about 200 mV, so the plan's VL is far above it; and the
  ratio at 10 mA is about 1.7 times the ratio at 50 mA.
- **Fix**: R1 set by the plan's rule, VL/dropout = 1.3 at 50 mA at the worst corner, from the
  regulator's own dropout at each corner and the unit resistor's value there (sizing/): 9 units.
  Worst corner ff_hot (low resistors, dropout not lowest). Five corners, flag bench in
  `signoff run signoff/mobilerailguard.toml` (schematic), 2026-12-24:

| corner | dropout 10 mA | VL 10 mA | ratio 10 mA | dropout 50 mA | VL 50 mA | ratio 50 mA |
|---|---|---|---|---|---|---|
| tt | 21.8 mV | 59.4 mV | 2.72 | 108.2 mV | 174.4 mV | 1.61 |
| ss_hot | 27.3 mV | 71.2 mV | 2.61 | 134.7 mV | 206.3 mV | 1.53 |
| ss_cold | 22.5 mV | 63.2 mV | 2.81 | 110.5 mV | 187.9 mV | 1.70 |
| ff_hot | 22.3 mV | 55.6 mV | 2.50 | 110.6 mV | 161.1 mV | 1.46 |
| ff_cold | 17.2 mV | 49.7 mV | 2.89 | 85.5 mV | 147.9 mV | 1.73 |

  Dropout is largest at ss_hot in this design (the plan expected the cold corners): the datasheet
  will say so. The ratios read about 10% above sizing's estimate: the mirror reads 3.5 to 5% high
  (MN2's larger VDS) and the comparator adds its own share.

## Flag delay 2.26 us at 50 mA, tt
- **What**: fault_delay (stretch row, 2 us) read 2.26 us at 50 mA on the flag bench at tt with
  the comparator's 5 uA tail and w=10 l=5 loads.
- **Cause**: the first stage integrates through the trip (C*Vswing/gm about 2.7 nV*s here).
- **Fix**: tail 10 uA (two NB units) with loads of the same gate area at W/L 4 (w=14 l=3.5): gm
  doubles at the same capacitance. 0.30 to 1.90 us over the corners and 1 to 50 mA; 5 uA more
  quiescent current (52.4 uA at tt).

## Phase margin 43.5 deg at 50 mA, ss_cold; VOUT 1.1% high at 0.1 mA, ff_hot
First full sign-off run (schematic), 2026-12-24.
- **What**: phase_margin 43.5 deg at ss_cold, 50 mA, 10 mohm (limit 45); and at ff_hot, 0.1 mA the
  loop bench refused its operating point, VOUT 3.336 V, over the 1% of review F6.
- **Cause**: the divider's 1.41 um wide string (7300 um^2 of poly over substrate) put a pole near
  1.6 MHz into the loop, under four times the 543 kHz crossover. At ff_hot the pass device needs
  EAO far above the OTA's balance at light load, and the OTA's DC gain (about 100) left 36 mV of
  standing error there.
- **Fix**: divider units of res_high_po_0p69 (a quarter of the area): 62.8 deg at that point. RB in
  error_amp from 15 to 20 units (DC gain about 125): VOUT within 1% at ff_hot, 0.1 mA; the lowest
  margin is now 55.5 deg (ss_cold, 0.1 mA), where the gain's pole-zero pair sits near the crossover.
  RB of 25 units gave 51.7 deg there and was not kept.

## error_amp and pass_stage, block bench at tt
Closed-loop block bench (bias, error_amp, pass_stage, divider; 1 uF with 10 and 100 mohm).
- **Crossover 262 kHz** at 50 mA in the first cut (OTA mid-band gain 20.7 against about 30
  wanted). Fix: more mid-band resistance at EAO (RA): 434 kHz.
- **Load regulation +1.23% at zero load**, 53 mV from 0 to 50 mA, with one gain resistor from EAO
  to the mirror's diode. Cause: DC gain equal to the mid-band gain. Fix: the RA/RB string with CM
  from its tap to VIN, a DC gain about three times the mid-band one: 19 mV.
- **Current-limit loop rang in overload** (about 0 deg at 3.8 MHz). Cause: the OTA's output
  resistance (875 kohm) was twice the value assumed for the clamp loop's gain. Fix: a 1/19 copy,
  a 5 uA reference and 500 kohm degeneration of the pull-up device, with CL as the clamp loop's
  dominant pole: 80 deg.
- **Current limit moved with the detector's diode** (93 to about 116 mA) while the clamp took
  its copy from ISNS's voltage. Fix: a clamp replica and diode of its own.

## dropout_detector, block bench at tt
Behavioural regulator around the cell (VOUT = min(3.3 V, VIN - ILOAD*1.5 ohm), ideal ISNS).
- **Ifix 15% low** (1.69 uA) from a stack of five stages of two units. Cause: series stacks carry
  less than their ideal ratio. Fix: six stages of three units, 2.09 uA (1.99 to 2.19 over corners).
- **Offset 3.8 mV at 3 sigma** with a 160 um^2 pair and w=8 l=4 loads (60 seeds). Fix: pair
  w=160 l=4 and loads of 49 um^2 gate area: 2.55 mV.
- **Larger loads made the comparator late** (w=16 l=8: 2.2 to 2.6 us at 1 V/ms), and a narrow
  load (w=4 l=8) put the pair into triode with the inputs 70 mV under VIN, moving VL at 1 mA by
  +6 mV. The chosen load balances offset, delay and headroom.
