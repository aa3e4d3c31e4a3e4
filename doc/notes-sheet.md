# Notes: datasheet, application-note benches, style pass

## faulthold and reverse: first runs gave no figures
- **What**: `signoff sim signoff/mobilerailguard.toml faulthold --corner tt` printed only "layout of
  dropout_detector: there is no file build/layout/dropout_detector.gds" and left an empty run folder.
- **Cause**: a fresh worktree has no drawn detector; the regulator's benches simulate its extraction.
- **Fix**: `make layout` first; `make datasheet` depends on the layout as `make sim` does.
- Two `signoff sim` commands of one bench at once share one run folder, and the second wiped the
  first's point. Give one bench's points to one command (`--at iload=0.05,0.001`). Two parameters
  take two `--at` options: `--at iload=0.05,esr=0.01` reads as a list of loads.

## FAULT held low as VIN falls to 0 V (faulthold bench)
VIN 5 V, 1 V/ms to 3.0 V, 0.1 V/ms to 0 V; FAULT's 100 kohm pull-up on its own 3.3 V rail; resistive
load of 1 and 50 mA at 3.3 V. `signoff sim signoff/mobilerailguard.toml faulthold --corner C --at
iload=0.05,0.001`, dropout_detector extracted, other blocks schematic, 2026-12-24:

| corner | FAULT below 0.4 V from VIN (1 mA / 50 mA) | held below 0.4 V down to VIN |
|---|---|---|
| tt | 3.343 / 3.483 V | 0.925 V |
| ss_hot | 3.353 / 3.523 V | 0.892 V |
| ss_cold | 3.330 / 3.496 V | 1.037 V |
| ff_hot | 3.353 / 3.464 V | 0.782 V |
| ff_cold | 3.328 / 3.444 V | 0.932 V |

The release level is the same at both loads: it is the open-drain device's gate drive from VIN
alone. No second low interval after the release at any corner. Row fault_hold: at most 1.5 V.

## Reverse path (reverse bench)
VOUT held at 3.3 V. `signoff sim signoff/mobilerailguard.toml reverse --corner C`, 2026-12-24:

| corner | VIN open (1 uF, 10 kohm): current, VIN | VIN at 0 V through 1 ohm: current, VIN |
|---|---|---|
| tt | 0.390 mA, 3.296 V | 2.07 A, 2.07 V |
| ss_hot | 0.390 mA, 3.298 V | 2.19 A, 2.19 V |
| ss_cold | 0.375 mA, 3.174 V | 2.00 A, 2.00 V |
| ff_hot | 0.391 mA, 3.299 V | 2.19 A, 2.19 V |
| ff_cold | 0.387 mA, 3.258 V | 2.01 A, 2.01 V |

With VIN open, VIN sits 2 to 126 mV under VOUT, less than a junction's drop: the pass channel
conducts backwards as well as its body diode. No row: the IP has no reverse blocking, and the
datasheet tells the user what to add.

## Datasheet writer
- The sign-off tool writes a run's own parameters after the deck's defaults in run.sp (`.param
  esr=0.05` from the deck, then `.param esr=0.1` from the point); the writer takes the last.
- values.csv says "schematic" for every regulator row while the detector is extracted (the tool's
  word while any block is a schematic); the sheet's source column adds the drawn cells from the
  configuration's `[[cell]]` layout keys.
- A run older than the configuration (a row missing from its table) is an error, not a blank row.

## Moved out of the cells and decks by the style pass
- divider: the 1.41 um string (7300 um^2) put a pole near 1.6 MHz that left 43.5 deg of phase
  margin at 50 mA, ss_cold (loop bench); at 0.69 um, a quarter of the area, 62.8 deg. The ratio
  mismatch stays inside the UV budget (uv bench, 60 fixed-seed samples at tt).
- uv_comparator: at ff_hot the falling trip sat 2.5 mV above VREF with the hysteresis switch at
  OUT and a short (l=0.5) inverter; 0.9 mV with the switch at the stack's foot and MN3 at l=8. MN3
  at l=0.5 drew 3 uA with OUT low at the tail level (0.5 V, ff_hot); at l=8, 5 nA.
- bias: a unit mirror at 1 V of drain gives 5.0 uA at tt, 5.2 uA at 3.6 V.
- detector bench: at 5 us steps the 50 V/s readings moved by 0.2 mV from run to run, which the
  extrapolation to zero rate doubles; hence steps of at most 10 uV of VIN.
- Comment-only check: every changed cell and deck has the same lines as before once comments and
  blank lines are dropped, in the same order; `signoff sim ... iq`, `uv` and `loop --at iload=0.05
  --at esr=0.01` at tt give 59.527 uA, 94.219 % (mismatch 93.86 to 94.519 %) and 62.927 deg, the
  figures of the last characterisation.
