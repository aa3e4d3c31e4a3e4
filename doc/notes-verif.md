# Notes from the mismatch rows and the crossings table

Short entries: what failed, its cause, the fix, and the run that showed it. Figures are on the
schematic at commit cdf4deb (cells as merged from main). "Crossings run" is `make crossings`
(tools/crossings.py: `signoff sim signoff/crossings.toml iq regulation dropout ilimit uv loop flag
--corner CROSSING --samples 0 -j 3`); "mismatch run" is `signoff sim signoff/mobilerailguard.toml
BENCH --corner tt --samples 30 -j 3`.

## Flag bench gives no figure at 10 mA, ff_highrc_cold (ff, res/cap high, -40 C, 5.5 V)
- **What**: the flag post exits with "FAULT fell 0.735 us before VIN - VOUT reached the static VL
  72.69 mV (figure fault_delay_us)", so the run gives no VL/dropout, hysteresis or FAULT delay
  at all (crossings run, ff_highrc_cold, iload=0.01).
- **Cause**: at this crossing the flag leads on the fast ramp instead of lagging. VL read on the
  three ramps of that run: 72.64 mV at 0.05 V/ms, 72.67 mV at 0.0125 V/ms, 73.40 mV at 1 V/ms. The
  comparator's lag (square root of the rate) still shows between the two slow ramps, but a lead
  that grows faster with the rate wins by 1 V/ms; the cold, high-resistance string with fast
  transistors is where that shows. The post refuses a negative delay, and the one error voids the
  run's other figures with it.
- **Figures read from the run's raw files by hand** (the post's own functions, without the delay):
  VL 72.69 mV, VH 86.99 mV, hysteresis 14.30 mV, dropout 17.15 mV, VL/dropout 4.24 (limit 5).
- **Fix**: open. The circuit is on the safe side for the stretch row (FAULT early), but the flag
  rows lose their figures at this point. Either the post prints VL, hysteresis and VL/dropout and
  fails fault_delay alone, or the cause of the lead (the string node's RC against VIN is the
  first suspect) is measured and bounded.

## VL/dropout near its ceiling at 10 mA, ff_highrc_cold
- **What**: 4.24 at 10 mA (limit at most 5), from the same run's raw files (entry above). The
  other crossings give 2.21 to 3.15 at 10 mA, ff_cold 3.20 (`signoff sim
  signoff/mobilerailguard.toml flag --corner ff_cold`).
- **Cause**: high resistors at -40 C raise I*R1, while fast transistors cold give the lowest
  dropout at 10 mA (17.2 mV). Mismatch at tt spreads VL/dropout at 10 mA by 3.6% (sigma 0.108 on
  2.98, mismatch run), so 3 sigma here would read about 4.7.
- **Fix**: open: the ceiling, not only the floor, bounds m*R1 at this crossing.

## FAULT delay over 2 us (stretch row)
- **What**: 2.075 us at 50 mA, ss_lowrc_hot (ss, res/cap low, 125 C, 4.4 V) (crossings run); and
  up to 2.009 us at 10 mA over 30 mismatch samples at tt (mismatch run, flag; not a row).
- **Cause**: the comparator's first stage integrates through the trip; slow transistors hot give
  it the least gm for its capacitance.
- **Fix**: open (stretch row, gates nothing).

## Hysteresis at 1 mA: mismatch and corners together reach the floor
- **What**: over 30 mismatch samples at tt, 1 mA: 6.445 to 7.554 mV, mean 6.93, sigma 0.243 mV
  (3.5%) (mismatch run, flag). The lowest crossing is 6.27 mV (ss_lowrc_hot) and the lowest
  corner 5.78 mV (ff_cold, `signoff sim signoff/mobilerailguard.toml flag --corner ff_cold`).
- **Cause**: at 1 mA the string current is mostly the fixed share, so the hysteresis I*R0 is at
  its smallest, and the resistors are lowest at ff_cold.
- **Fix**: open: 3 sigma of the tt spread as a share (10.5%) put on ff_cold gives 5.17 mV, 0.17 mV
  over the floor before the drawn detector's wiring. Mismatch is drawn at tt only in the sign-off.

## signoff: a row's values leave its values file when any of its runs failed
- **What**: in the crossings run at ff_highrc_cold, vl_ratio, hysteresis and fault_delay had no
  figure at 10 mA, and spec/values.csv then held none of their figures at 1 and 50 mA either,
  though those runs printed them.
- **Fix**: tools/crossings.py reads such figures from the run's line in the sim log (5 digits)
  and marks them * in doc/crossings.md.
