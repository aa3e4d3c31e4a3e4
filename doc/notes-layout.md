# Notes: the drawn dropout detector

Entries for the design notes: what failed, why, and what was changed. Each figure names its run.

## Layout drawn over the previous run's cell
- **What**: the second run of `python3 layout/dropout_detector.py --check` in the same build/layout
  gave 50 Magic DRC errors (metal1 spacing at the gate bars); 45 of the 47 device cells sat 0.5 to
  9 um above the places the script had computed for them, while the wires were where it meant.
- **Cause**: `load dropout_detector` opened the .mag left by the run before, and the generators
  added to it.
- **Fix**: the script deletes its earlier .mag and .gds files before Magic runs. DRC count 0 on
  every later run, and `signoff run signoff/dropout_detector.toml` passes DRC (Magic's full rules and
  the KLayout deck) and LVS (34 devices and 6 ports).

## Wiring capacitance of the second stage
- **What**: in the first cut every net met in more than one wiring channel had a metal2 trunk in
  the left margin, so X and D (the second stage, 0.6 uA) ran about 100 um of metal3 each way:
  36 fF on each, 76 and 74 fF on A and B, 13838 um^2 (`signoff run signoff/dropout_detector.toml`, pex).
- **Fix**: the ports keep their metal2 trunks in the margin; every other net crosses channels on
  a metal4 trunk at the median of its own pins: 17 fF on X and D, 59 and 62 fF on A and B,
  11619 um^2 (same run).

## Pair's gate-drain fringe in the extraction
- **What**: the extraction puts 14.5 fF between INP and A and 14.8 fF between VOUT and B, which
  the schematic does not have; they add to the pair's Miller capacitance.
- **Cause**: the generator's cell itself. Extracted alone, one w=10 l=4 nf=8 cell couples each
  gate finger to each neighbouring contact strip by 0.82 fF (poly to the local-interconnect and
  metal1 strip along the 10 um finger), and each device has 16 drain-side edges. Moving the gate
  tracks away from the drain tracks in their channels did not lower it (16.4 fF), so the tracks
  stay in plain left-edge order.

## Detector bench: readings at 50 V/s moved with the time step
- **What**: with 5 us steps the detector bench's hysteresis at ff_cold, 1 uA read 5.78 mV at the
  default tolerance and 6.06 mV at reltol 1e-4; the 50 V/s readings moved by 0.2 to 0.3 mV between
  runs, and the zero-rate extrapolation (2 V3 - V2 for rates 50 and 12.5 V/s) doubles that.
- **Cause**: a crossing is quantised to one time step, 0.25 mV of VIN at 50 V/s.
- **Fix**: steps of at most 10 uV of VIN (tmax = 1e-5/rate): 5.740, 5.745, 5.745 and 5.745 mV at
  reltol 1e-3 (default), 1e-4, 1e-5 and 1e-6 (`signoff sim signoff/dropout_detector.toml detector
  --corner ff_cold --at isns=1e-6`, extraction). A run of the row's 15 points takes 250 s on 3 cores.

## Flag bench: FAULT's delay read on one-microsecond steps
- **What**: on the extraction the flag post stopped at tt, 1 mA: "FAULT fell 0.379 us before
  VIN - VOUT reached the static VL 36.08 mV" (`signoff sim signoff/mobilerailguard.toml flag
  --corner tt --at iload=0.001`). VIN - VOUT at FAULT's fall on the 1 V/ms run read 35.50 mV on the
  schematic, 34.79 and 36.45 mV on two layouts whose slow readings agreed within 0.1 mV.
- **Cause**: run 1 of benches/flag.sp steps at most 1 us, 1 mV of VIN at 1 V/ms; fault_delay is
  read against a static VL known to 0.1 mV, so one step is about 1 us of delay.
- **Not fixed here** (the flag bench is shared): with run 1 at tmax = 50 ns (a copy of the deck in
  build/), fault_delay at tt is 1.12 us (schematic) and 1.52 us (extraction) at 1 mA, 1.30 and
  1.65 us at 50 mA; reltol 1e-5 at the old step gave 1.19 and 1.50 us at 1 mA. The run takes 50 s
  in place of 8 s.
