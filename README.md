# mobilerailguard

A 3.3 V, 50 mA linear regulator IP for USB-powered microcontrollers, in SKY130 with the 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1), from VIN 3.0 to 5.5 V over -40 to
125 C. Its point is the FAULT flag: open drain, active low, falling when VIN - VOUT drops below a
threshold VL that tracks the load current, so firmware is warned while VOUT is still in regulation,
and when VOUT falls below an undervoltage trip (as in current limit).

`.subckt ldo VIN GND VOUT VREF IBIAS FAULT` (cells/ldo.spice).

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | 3.0 to 5.5 V, -40 to 125 C |
| GND | ground | the one substrate ground of every block |
| VOUT | output | 3.3 V, 0 to 50 mA; 1 uF with 10 to 100 mohm ESR off chip |
| VREF | input | 1.2 V reference, gates only |
| IBIAS | input | 5 uA sunk |
| FAULT | output | open drain through 1 kohm, active low; 100 kohm to 3.3 V off chip |

## Block diagram

```
VIN ──┬───────────┬──────────────────┬────────────────────────┬───────────────┬────────────┐
      │           │                  │                        │               │            │
   [bias]──NB,PB─►[error_amp]──GATE─►[pass_stage]─────────────┼──► VOUT       │            │
   IBIAS        VREF, FB ▲   EAO ◄─┐   │ DR,Y  │ K  │ ISNS = ILOAD/1000       │            │
                         │         │ [sense_hold]  ▼  ▼                       │            │
                         │         └──[current_limit] [dropout_detector] ◄── VIN, VOUT     │
                         │                            R0/R1, MP3, comparator, I1           │
                         │                                 │ DO (1 = dropout)              │
                 [divider]─FB                              ▼                               │
                 (VOUT)  ─UVS─►[uv_comparator]─UV─►[fault_output] ◄─ DO, OT = GND ─────────┘
                                                     NOR3 with release delay, inverter,
                                                     open drain, R2 ──► FAULT
```

Nine leaf blocks, one `.subckt` a file in cells/: bias, error_amp, pass_stage (the pass device,
its 1:1000 sense replica and the clamp's replica), sense_hold (the amplifier that holds the
replica's drain at VOUT), current_limit, divider, dropout_detector, uv_comparator and fault_output.
`ldo` and the wrappers that open its loops for the AC benches (`ldo_loop`, `ldo_hold`,
`ldo_limit`) only wire them. The flag: the string VIN - R0 - R1 carries m*ISNS + Ifix (m = 0.2,
Ifix = 2.1 uA), so FAULT falls where VIN - VOUT = I*R1 and rises at I*(R0 + R1); MP3 across R0
gives the hysteresis I*R0. FAULT falls within 2 us of DO or UV, and is released about 2.5 us after
both clear, by which time VOUT is back inside 3% of 3.3 V.

The FAULT logic is transistor-level (a NOR3, an inverter and the open-drain NMOS in 5 V devices),
so the IP has no standard-cell logic and no OpenROAD flow.

The dropout detector is drawn (layout/dropout_detector.py writes the Magic script that places the
kit's device generators): sense mirror common centroid, comparator pair as a cross-quad, R0 and R1
interdigitated from one unit with dummies. Its own sign-off (`signoff/dropout_detector.toml`) checks
DRC, LVS and its extraction, and the regulator's flag rows simulate that extraction.

![dropout_detector layout](doc/dropout_detector_layout.png)

## Results

The dropout detector is simulated from its extraction in every row (status "met"); every other
block from its schematic ("met on the schematic"), since it is not drawn.

<!-- results table: written by tools/results_table.py; do not edit by hand -->
At tt: `make characterise, i.e. signoff sim signoff/mobilerailguard.toml iq regulation ilimit flag dropout uv loop --corner tt --samples 0 (schematic), 2026-12-24`, but for rows marked *, whose tt figures are the tt samples of the
sign-off run. Worst over the corners and status: `signoff run signoff/mobilerailguard.toml (schematic), 2026-12-24`.

| row | limit | at tt | worst over the corners (where) | status |
|---|---|---|---|---|
| dropout: Dropout at 50 mA, slow corner, hot | at most 300 mV | 108 mV | 134.49 (ss_hot iload=0.05) mV | met on the schematic |
| dropout_stretch: Dropout at 50 mA, slow corner, hot (stretch) | at most 200 mV | 108 mV | 134.49 (ss_hot iload=0.05) mV | met on the schematic (stretch) |
| vl_ratio: Falling VL over the regulator's own dropout, same load and corner | at least 1.1, at most 5 | 1.612 to 2.721 | 1.4563 (ff_hot iload=0.05) | met on the schematic |
| vl_50ma: Falling VL at 50 mA | at most 600 mV | 174.4 mV | 206.35 (ss_hot iload=0.05) mV | met on the schematic |
| hysteresis: Flag hysteresis VH - VL | at least 5, at most 50 mV | 6.972 to 38.02 mV | 5.555 (ff_cold iload=0.001) mV | met on the schematic |
| fault_delay: FAULT falling after VIN - VOUT crosses VL on a 1 V/ms ramp (stretch) | at most 2 us | 0.8323 to 1.329 us | 1.8962 (ff_hot iload=0.01) us | met on the schematic (stretch) |
| regulation: VOUT error from 3.3 V in regulation, DC and load step | at most 3 % | 0.681 to 0.7848 % | 1.316 (ff_hot esr=0.01 vdd=5.5) % | met on the schematic |
| no_fault: FAULT falling edges in regulation | at most 0 | 0 to 0 | 0 (tt esr=0.01 vdd=4.4) | met on the schematic |
| uv_trip: Undervoltage trip, falling | at least 92, at most 96.5 % | 94.23 % | 94.299 (ff_hot) % | met on the schematic |
| uv_trip_mismatch: Undervoltage trip, falling, over mismatch | at least 92, at most 96.5 % | 93.97 to 94.69 * % | 94.693 (tt sample 59) % | met on the schematic |
| phase_margin: Loop phase margin, 0.1 to 50 mA, ESR 10 to 100 mohm | at least 45 deg | 58.16 to 83.84 deg | 55.495 (ss_cold esr=0.01 iload=0.0001) deg | met on the schematic |
| quiescent: Zero-load quiescent current | at most 80 uA | 52.42 uA | 52.422 (tt) uA | met on the schematic |
| current_limit: Output current limit | at least 50 mA | 93.49 mA | 92.508 (ff_hot) mA | met on the schematic |
| model_vl: Model VL at 50 mA against the transistors | at most 10 % | none | none | not measured |
<!-- end of results table -->

## Set-up and use

Two commands on a fresh machine, from the project's root:

    make characterise     # installs the Python packages, then every bench at the typical corner
    make test             # the measurement and sizing tests (pytest), then the whole sign-off

The project needs `signoff`, the sign-off tool (`signoff run signoff/dropout_detector.toml`, then
`signoff run signoff/mobilerailguard.toml`); it also needs ngspice, Magic, netgen, KLayout and the
SKY130 kit under `$PDK_ROOT`. The last line of a sign-off run is its
verdict, and only `SIGNOFF PASS` is signed off. While items stay in signoff/pending, `make test`
ends at `SIGNOFF OPEN`.

While designing: `make sim BENCH=flag CORNER=tt` (add `AT=iload=0.05` for one load) runs one bench
at one corner; `make sizing` prints the main sizes from the sizing equations; `make layout` draws
the detector; `make crossings` runs every bench at the four crossings beyond the five corners
(outside CI) and writes doc/crossings.md.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the leaf blocks and the ldo wrappers, hand-written SPICE |
| layout/ | the dropout detector's layout script (Magic, the kit's device generators) and its picture |
| benches/ | one ngspice deck per bench: dropout, flag, regulation, uv, loop, iq, ilimit, startup, recovery, sensehold, limitloop, detector |
| measure/ | the benches' posts: read the raw files (spicelib), print `name = number` |
| sizing/ | the sizing equations, with kit points from ngspice |
| signoff/ | the sign-off configurations, the locked limits files, the pending list, the crossings configuration |
| tests/ | pytest: measurement code on synthetic cases (tests/cases/), sizing against the netlists, the layout's placement; planted faults (tests/faults/) |
| doc/ | the design notes, the review cases (design_review.rst), the crossings table, the layout picture |
| tools/ | the results-table and crossings-table writers, the junction-area rule |
