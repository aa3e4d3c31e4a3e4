# Notes: the VL/dropout error budget (`make error-budget`)

## Load parameter overridden by the deck's own
- **What**: a first hand-made run of benches/budget.sp (build/eb-try, tt, `.param iload=0.05`
  written after the kit header) read VL at 53 mV and a dropout of 20 mV: the 10 mA figures.
- **Cause**: the deck's own `.param esr=0.05 iload=0.01` comes later, and the last definition wins.
- **Fix**: the budget runs through `signoff sim`, which repeats the run's parameters at the deck's
  end; a hand-made run must put them after the deck's lines too.

## Detector from its schematic reads VL 1.3% low
- **What**: at tt, 50 mA, the bench read VL 191.05 mV with the detector's schematic and 193.50 mV
  with its extraction (build/eb-try and build/eb-x, plain ngspice, same deck); the sign-off's flag
  row reads 193.62 mV (extraction, zero-rate).
- **Fix**: the budget simulates the extraction, through `signoff sim` with the configuration's
  layout key, as the flag rows do. At the five corners its ratios then sit 0.02% to 0.13% under the
  last sign-off's vl_ratio (the bench reads at 12.5 V/s, the flag post extrapolates to zero rate).

## signoff sim on every core
- **What**: `signoff sim signoff/mobilerailguard.toml budget --corner tt --samples 30` (60 runs)
  took 60 s of real time and 350 s of processor time: about six ngspice at once, over the three
  allowed.
- **Fix**: the generator passes `-j 3`; a whole `make error-budget` then takes 2 min 8 s to
  2 min 16 s with 345 to 375 s of processor time.

## Comparator offset over mismatch above its plan
- **What**: at tt, 50 mA, the comparator's input at its trip (Vos = VL - Istring*R1) spreads by
  1.16 mV sigma over 30 samples on the extraction (`make error-budget`), 1.05 mV on the schematic
  (`signoff sim ... budget --corner tt --samples 30 --schematic --at iload=0.05 -j 3`): 3.5 and
  3.2 mV at 3 sigma, against the plan's 3 mV and the 2.55 mV that the block bench gave with 60
  seeds. Thirty samples know sigma to about +-13%, so this is a flag for a longer run, not a miss;
  the ratio's own limits keep 36% of room (doc/error-budget.md).

## The terms against the sign-off's samples
- Samples k = 1 to 30 of the budget bench are the same dies as the sign-off's vl_ratio_mismatch
  samples (signoff's seed k, the same devices in the same order): at 50 mA sample 1 reads 1.82508
  against 1.82567, sample 7 1.85568 against 1.85642, sample 12 1.71611 against 1.71672.
- The samples' whole ratio spreads 10.18% (10 mA) and 6.23% (50 mA) at 3 sigma of the nominal
  ratio; the last sign-off's vl_ratio_mismatch rows spread 10.20% and 6.25% (3 sigma over their
  mean). Terms 2 to 4 with the dropout's own mismatch give 10.85% and 6.82% by root-sum-square: a
  little more than the whole, since the terms are not quite independent on 30 dies.
