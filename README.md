# mobilerailguard

A 3.3 V, 50 mA linear regulator IP for USB-powered microcontrollers, in SKY130 with the 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1), from VIN 3.0 to 5.5 V over -40 to
125 C. Its point is the FAULT flag: open drain, active low, falling when VIN - VOUT drops below a
threshold VL that tracks the load current, so firmware is warned while VOUT is still in regulation,
and when VOUT falls below an undervoltage trip (as in current limit).

`.subckt ldo VIN GND VOUT VREF IBIAS FAULT` (cells/ldo.spice): VREF 1.2 V, 5 uA into IBIAS, 1 uF
with 10 to 100 mohm ESR on VOUT, 100 kohm from FAULT to 3.3 V.

## Block diagram

```
VIN ──┬───────────┬──────────────────┬──────────────────────┬───────────────┬────────────┐
      │           │                  │                      │               │            │
   [bias]──NB,PB─►[error_amp]──GATE─►[pass_stage]───────────┼──► VOUT       │            │
   IBIAS        VREF, FB ▲   EAO ◄── clamp │ ISNS = ILOAD/1000              │            │
                         │                 ▼                │               │            │
                         │          [dropout_detector] ◄── VIN, VOUT        │            │
                         │           R0/R1 string, MP3, comparator, I1      │            │
                         │                 │ DO (1 = dropout)               │            │
                 [divider]─FB              ▼                                │            │
                 (VOUT)  ─UVS─►[uv_comparator]─UV─►[fault_output] ◄─ DO, OT = GND ───────┘
                                                     NOR3, inverter, open drain, R2
                                                         └──► FAULT (open drain)
```

Seven leaf blocks, one `.subckt` a file in cells/ (bias, error_amp, pass_stage, divider,
dropout_detector, uv_comparator, fault_output); `ldo` and the loop bench's `ldo_loop` only wire
them. The flag: the string VIN - R0 - R1 carries m*ISNS + Ifix (m = 0.2, Ifix = 2 uA), so FAULT
falls where VIN - VOUT = I*R1 and rises at I*(R0 + R1); MP3 across R0 gives the hysteresis I*R0.

## Results

Figures are on the schematic (no block is drawn yet); the flag rows are to be judged on the
extracted detector, which is not built yet (signoff/pending).

<!-- results table: written by tools/results_table.py; do not edit by hand -->
<!-- end of results table -->

## Set-up and use

Two commands on a fresh machine, from the project's root:

    make characterise     # installs the Python packages, then every bench at the typical corner
    make test             # the measurement and sizing tests (pytest), then the whole sign-off

The project needs `signoff`, the sign-off tool (`signoff run signoff/mobilerailguard.toml`); it
also needs ngspice and the SKY130 kit under `$PDK_ROOT`. The last line of a sign-off run is its
verdict, and only `SIGNOFF PASS` is signed off. While items stay in signoff/pending, `make test`
ends at `SIGNOFF OPEN`.

While designing: `make sim BENCH=flag CORNER=tt` (add `AT=iload=0.05` for one load) runs one bench
at one corner; `make sizing` prints the main sizes from the plan's equations.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the leaf blocks and the ldo wrappers, hand-written SPICE |
| benches/ | one ngspice deck per bench: dropout, flag, regulation, uv, loop, iq, ilimit |
| measure/ | the benches' posts: read the raw files (spicelib), print `name = number` |
| sizing/ | the plan's sizing equations, with kit points from ngspice |
| signoff/ | the sign-off configuration, the locked limits file, the pending list |
| tests/ | pytest: measurement code on synthetic cases (tests/cases/), sizing against the netlists; planted faults (tests/faults/) |
| docs/ | the review table (review.md) and the design notes (design-notes.md) |
| doc/ | the design review cases (design_review.rst) |
| tools/ | the README's results-table writer |
