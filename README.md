# mobilerailguard

A 3.3 V, 50 mA linear regulator IP for USB-powered microcontrollers, in SKY130 with the 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1), from VIN 3.0 to 5.5 V over -40 to
125 C. Its point is the FAULT flag: open drain, active low, falling when VIN - VOUT drops below a
threshold VL that tracks the load current, so firmware is warned while VOUT is still in regulation,
when VOUT falls below an undervoltage trip (as in current limit), and when the die runs over its
over-temperature trip. It fails safe: it falls too when the 1.2 V reference or the bias current is
lost.

`.subckt ldo VIN GND VOUT VREF IBIAS FAULT` (cells/ldo.spice).

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | 3.0 to 5.5 V, -40 to 125 C |
| GND | ground | the one substrate ground of every block |
| VOUT | output | 3.3 V, 0 to 50 mA; 1 uF with 10 to 100 mohm ESR off chip |
| VREF | input | 1.2 V reference, gates only. It must be 1.2 V, where every row is measured: the reference check holds FAULT low below a VREF of 1.133 to 1.155 V at the five corners (refsag bench, the sign-off run named over the results table), and nearer 1.2 V where slow transistors meet low-resistance poly (1.185 V at the crossing ss_lowrc_hot, `make crossings` at 74534b6) and at the fs corner (fast NMOS, slow PMOS), which the sign-off does not run; there a VREF slightly under 1.2 V holds FAULT low with VOUT in regulation |
| IBIAS | input | 5 uA sunk |
| FAULT | output | open drain through 1 kohm, active low; 100 kohm to 3.3 V off chip; low on dropout, undervoltage, over-temperature, a lost VREF or a lost IBIAS |

## Set-up and use

Two commands on a fresh machine, from the project's root:

    make characterise     # installs the Python packages, then every bench at the typical corner
    make test             # the measurement and sizing tests (pytest), then the whole sign-off

The project needs `signoff`, the sign-off tool (`signoff run` of each drawn block's configuration,
signoff/dropout_detector.toml, signoff/pass_stage.toml and signoff/ot_sensor.toml, then of
signoff/mobilerailguard.toml); it also needs ngspice, Magic, netgen, KLayout and the
SKY130 kit under `$PDK_ROOT`, and OpenVAF for the model. The last line of a sign-off run is its
verdict: `SIGNOFF PASS` only when every check passed (or had nothing to judge, with its reason),
and only that is signed off.
signoff/pending lists the parts not built yet and the figures not yet met, under the project's own
keys (no colon, so no check of the tool's); `signoff run` prints them, and they do not change its
verdict.

While designing: `make sim BENCH=flag CORNER=tt` (add `AT=iload=0.05` for one load) runs one bench
at one corner; `make sizing` prints the main sizes from the sizing equations; `make layout` draws
the detector, the pass stage and the sensor; `make crossings` runs every bench at the four crossings beyond the five corners
(outside CI) and writes doc/crossings.md.

## Block diagram

```
VIN ──┬───────────┬──────────────────┬────────────────────────┬───────────────┬────────────┐
      │           │                  │                        │               │            │
   [bias]──NB,PB─►[error_amp]──GATE─►[pass_stage]─────────────┼──► VOUT       │            │
   IBIAS        VREF, FB ▲   EAO ◄─┐   │ DR,Y  │ K  │ ISNS = ILOAD/1000       │            │
                         │         │ [sense_hold]  ▼  ▼                       │            │
                         │         └──[current_limit] [dropout_detector] ◄── VIN, VOUT, PB │
                         │                            R0/R1, MP3, comparator, I1           │
                         │                                 │ DO (1 = dropout)              │
                 [divider]─FB                              ▼                               │
                 (VOUT)  ─UVS─►[uv_comparator]─UV─►[fault_output] ◄─ DO, OT ◄─[ot_sensor]──┘
                        VREF check against NB        NOR3 with release delay, inverter,  VREF, NB
                                                     open drain, R2 ──► FAULT
```

Ten leaf blocks, one `.subckt` a file in cells/: bias, error_amp (with a wind-up clamp and an
overshoot sink), pass_stage (the pass device, its 1:1000 sense replica, the clamp's replica and a
1:10 replica for the wind-up clamp), sense_hold (the amplifier that holds the replica's drain at
VOUT), current_limit, divider, dropout_detector, uv_comparator (with a check that raises UV when
VREF is lost or sags), fault_output and ot_sensor (a self-biased PTAT core against VREF, which
also sets OT when the bias current is lost, and lends a copy of its current to the reference
check).
`ldo` and the wrappers that open its loops for the AC benches (`ldo_loop`, `ldo_hold`,
`ldo_limit`) only wire them. The flag: the string VIN - R0 - R1 carries m*ISNS + Ifix (m = 0.2,
Ifix = 2.2 uA), so FAULT falls where VIN - VOUT = I*R1 and rises at I*(R0 + R1); MP3 across R0
gives the hysteresis I*R0. FAULT falls at most 1.98 us after VIN - VOUT crosses VL on a 1 V/ms
ramp (row fault_delay, worst over the corners) and 0.037 us after OT rises (row ot_fault_delay),
both from the sign-off run named over the results table. After DO, UV and OT clear, a delay holds
FAULT low: the dip bench at tt (VIN from 5.0 V to 3.2 or 3.35 V and back, 10 and 50 mA;
`signoff sim signoff/mobilerailguard.toml dip --corner tt --samples 0 -j 2`, 2026-12-25) has it
released 10.84 to 11.23 us after VIN is back, longer than the loop takes to pull VOUT back, so
one event gives one low interval (row dip_intervals) and VOUT is within 3% of 3.3 V by then (row
dip_recovery).

The regulator only sources. After a power-up or a load release VOUT stands above its level, and
the error amplifier would run to its rail; the 1:10 replica tells when the pass device carries
under a fifth of its least zero-load current, and then a PMOS follower clamps EAO where the pass
device just conducts and a 150 uA sink takes the overshoot off VOUT. In regulation both carry no
current (row loadstart: a 0 to 50 mA step after a zero-load power-up).

The over-temperature sensor (cells/ot_sensor.spice) is a beta-multiplier of two weak-inversion
NMOS under a cascoded PMOS mirror, its PTAT voltage a ratio of one resistor unit times the core's
source difference, compared with VREF; a switched unit of its string gives the hysteresis. It
runs from its own core, so it also sets OT when IBIAS is lost. Its trip holds from VIN 3.0 to
5.5 V (rows ot_trip_vin, ot_hysteresis_vin) and over mismatch (row ot_trip_mismatch). The
undervoltage comparator's reference check compares VREF with a yardstick of its own, one branch
of the sensor's PTAT current through units of the sensor's resistor plus an NMOS diode's VGS, so
that FAULT falls while VOUT is still over 90% of 3.3 V when VREF sags (rows refsag,
refsag_release), and never at VREF 1.2 V (no_fault over the corners, no_fault_mismatch). Its bench, otsense, sets the die's
temperature itself between runs and bisects the rising trip and the release from runs that start
in the state under test (rows ot_trip, ot_hysteresis, ot_clear_125, ot_fault_delay, ot_current).
The fail-safe rows lost_reference and lost_bias power the regulator up and then take VREF to 0 V
or 0.9 V, or open IBIAS; the regulation bench powers it up too, and counts from 600 us; the dip rows drop VIN into the flag's band and back, and count FAULT's low
intervals. The pass stage and the sensor are simulated from their schematics; drawing them stands
in signoff/pending.

Every figure comes from a DC solution: when gmin and source stepping fail, ngspice keeps the end
of a 10 us transient as its operating point, and every post refuses a run whose log shows it
(measure/common.py). The benches that run the regulator at VIN from the start of a transient
(flag, regulation, uv, ilimit, recovery, the dip and lost benches, loadstart) power it up
first, so their only operating point is the unpowered one; the loop and sense-hold benches keep
their loops closed in DC (their break is a 0 V source in series, which injects the AC voltage,
and a shunt current source, which injects the AC current: Middlebrook's double injection, so the
break's node keeps its load on both sides), and since their AC runs need the powered operating
point, they give gmin stepping up to 2,000 Newton iterations a step, with finer steps and a shunt
of 1e13 and 1e12 ohm on every node, and their posts check each AC run's own point (the decks'
comments say where the points fell back without these); every otsense run stops after 5,000
time points, so a stalled run fails at once.

The FAULT logic is transistor-level (a NOR3, an inverter and the open-drain NMOS in 5 V devices),
so the IP has no standard-cell logic and no OpenROAD flow.

The dropout detector is drawn (layout/dropout_detector.py writes the Magic script that places the
kit's device generators): the sense array (the cascoded mirror, the local NB diode fed from PB and
the fixed-share stack) point-symmetric in four rows, the comparator pair as a cross-quad, its
cross-coupled load split and interleaved XA A B XB XB B A XA, R0 and R1 interdigitated from one
unit with dummies; each row's nets run on tracks in a fixed order above it and on trunks that the
floorplan places, A and B mirrored (no channel router). tests/test_layout.py holds the matched
groups' centroids equal on the drawn GDS. Its own sign-off (`signoff/dropout_detector.toml`) checks
DRC, LVS and its extraction, and the regulator's flag rows simulate that extraction.

![dropout_detector layout](doc/dropout_detector_layout.png)

The pass stage is drawn too (layout/pass_stage.py): 2000 pass fingers of 3 um in ten rows, the
sense and clamp replicas' two fingers each and the wind-up replica's two halves at positions
point-symmetric about the array's centre, the cascodes between the two middle rows beside the
replica fingers, dummies at the rows' ends, metal3 straps and metal4 combs sized for 150 mA. Its own sign-off (`signoff/pass_stage.toml`) adds the replica's ratio on the
block alone. doc/pass_stage_layout.md gives the placement and the output path's metal resistance,
which the dropout deck carries at the pins (extraction is capacitance only); the flag bench's
dropout, the divisor of VL/dropout, does not carry it (about 6 mV at 50 mA and 125 C).

The regulator's benches simulate each drawn block from its extraction with the parallel fingers
merged into one instance each (layout/extract.py; `make layout` builds them): finger by finger the
pass array's 2265 fingers made every run ten times as long, and the detector's and the sensor's
fingers made the flag bench half as long again (design notes, "Three drawn blocks in the
regulator's sign-off"). The blocks' own sign-offs simulate Magic's extraction finger by finger.

![pass_stage layout](doc/pass_stage_layout.png)

The over-temperature sensor is drawn the same way (layout/ot_sensor.py): MA in the middle of a
3x3 of MB's units, the 18 segments of the mirror devices MP1, MP2 and MP6 in two rows on one
centroid, RP, RT and RTH as one interdigitated string from one unit with a dummy at each end. Its
own sign-off (`signoff/ot_sensor.toml`) checks DRC, LVS, its extraction and the row ot_trip on
that extraction; the regulator's rows simulate the extraction too.

![ot_sensor layout](doc/ot_sensor_layout.png)

## Results

The regulator's rows simulate the dropout detector, the pass stage and the over-temperature
sensor from their extractions and the other seven blocks from their schematics; the netlist column
says which drawn blocks each row's bench holds. The drawn blocks' own rows are on their extraction
alone. The sign-off runs below were made here on the committed cells, with the commands that CI
runs. The four crossings beyond the five corners in doc/crossings.md (`make crossings`'s four
commands, outside CI, at 74534b6 with the three drawn blocks) meet every figure but two, both of
fault_delay, a stretch row: 2.053 and 2.048 us at ss_lowrc_hot, 10 and 50 mA. Their lowest loop
margins are 46.6 deg (phase_margin, ff_highrc_cold, 50 mA, 10 mohm) and 48.96 deg (sense_margin,
ss_lowrc_hot, 0.1 mA).
`.ci/run` in a fresh clone at 252f595 (empty HOME, 8 cores): every configuration SIGNOFF PASS,
277 tests passed, about 18 min, 113.4 core-minutes of CPU (user 110.50, sys 2.94), within the 120
allowed; the regulator's benches took 94.5 bench-minutes (flag 26.7, otsense 22.5, loop 11.7,
sensehold 2.0). The CPU depends on the machine: the same benches but for the loop and sense-hold
benches' break printed 259.2 and 318.7 core-minutes at fca1377 and 20408d2 on a slower machine.
The table below is from that run and `make characterise` in the same clone. The transient rows
(flag, startup, recovery, lostref and others) move a little from one build to the next with the
same sources: the pass stage's extracted netlist lists its capacitors in another order each time
it is built (design notes, "Figures that move between builds"); the hysteresis at ff_cold, 1 mA
read 5.812 mV at bb8fe40 and 5.844 mV here.

<!-- results table: written by tools/results_table.py; do not edit by hand -->
At tt: `make characterise, 2026-12-26`, but for rows marked *, whose tt figures are the tt samples of the
sign-off run. Worst over the corners and status: `signoff run signoff/mobilerailguard.toml (.ci/run in a fresh clone), 2026-12-26`; the drawn blocks' own
rows, last: `signoff run signoff/dropout_detector.toml (.ci/run in a fresh clone), 2026-12-26`; `signoff run signoff/pass_stage.toml (.ci/run in a fresh clone), 2026-12-26`; `signoff run signoff/ot_sensor.toml (.ci/run in a fresh clone), 2026-12-26`.
Status is signoff's own word, which says "on the schematic" while any block of a run is
simulated from its schematic; the netlist column names the drawn blocks that the row's
bench simulates from their extraction.

| row | limit | at tt | worst over the corners (where) | netlist | status |
|---|---|---|---|---|---|
| dropout: Dropout at 50 mA, slow corner, hot | at most 300 mV | 115.6 mV | 143.78 (ss_hot iload=0.05) mV | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| dropout_stretch: Dropout at 50 mA, slow corner, hot (stretch) | at most 200 mV | 115.6 mV | 143.78 (ss_hot iload=0.05) mV | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic (stretch) |
| vl_ratio: Falling VL over the regulator's own dropout, same load and corner | at least 1.1, at most 5 | 1.702 to 2.915 | 1.5601 (ff_hot iload=0.05) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| vl_50ma: Falling VL at 50 mA | at most 600 mV | 188.9 mV | 226.35 (ss_hot iload=0.05) mV | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| hysteresis: Flag hysteresis VH - VL | at least 5, at most 50 mV | 7.035 to 37.06 mV | 5.8435 (ff_cold iload=0.001) mV | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| fault_delay: FAULT falling after VIN - VOUT crosses VL on a 1 V/ms ramp (stretch) | at most 2 us | 1.025 to 1.621 us | 1.9027 (ff_hot iload=0.01) us | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic (stretch) |
| regulation: VOUT error from 3.3 V in regulation, DC and load step | at most 3 % | 1.094 to 1.196 % | 1.5405 (ff_hot esr=0.01 vdd=4.4) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| no_fault: FAULT falling edges in regulation | at most 0 | 0 to 0 | 0 (tt esr=0.01 vdd=4.4) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| uv_trip: Undervoltage trip, falling | at least 92, at most 96.5 % | 94.22 % | 94.345 (ff_hot) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| uv_trip_mismatch: Undervoltage trip, falling, over mismatch | at least 92, at most 96.5 % | 93.85 to 94.62 * % | 93.848 (tt sample 22) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| phase_margin: Loop phase margin, 0.1 to 50 mA, ESR 10 to 100 mohm | at least 45 deg | 56.73 to 74.78 deg | 52.652 (ss_cold esr=0.01 iload=0.05) deg | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| quiescent: Zero-load quiescent current | at most 80 uA | 70.95 uA | 70.947 (tt) uA | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| current_limit: Output current limit | at least 50 mA | 111 mA | 109.14 (ss_hot) mA | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| startup: VOUT error from 3.3 V after power-up, from its first entry into the 3% band | at most 3 % | 1.357 to 2.935 % | 2.9732 (ff_hot iload=0.05 trise=0.0001) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| startup_fault: FAULT falling edges after FAULT's release at power-up | at most 0 | 0 to 0 | 0 (tt iload=0.0 trise=1e-05) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| sense_margin: Phase margin of the sense replica's hold loop, 0.1 to 50 mA | at least 45 deg | 51.51 to 76.31 deg | 49.111 (ff_cold iload=0.0001) deg | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| limit_margin: Phase margin of the current-limit loop in current limit, ESR 10 to 100 mohm | at least 45 deg | 70.84 to 70.85 deg | 66.54 (ff_cold esr=0.1) deg | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| model_vl: Model VL at 50 mA against the transistors | at most 10 % | 0.1864 % | 0.2139 (ff_cold) % | model/ldo.va (Verilog-A model) against the transistors (dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic) | met on the schematic |
| phase_margin_zero_load: Loop phase margin at zero load, ESR 10 to 100 mohm | at least 45 deg | 87.04 to 87.06 deg | 84.526 (ss_cold esr=0.01 iload=0.0) deg | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| inrush: Peak input current at power-up | at most 150 mA | 116.3 to 127.6 mA | 137.27 (ss_cold iload=0.05 trise=1e-05) mA | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| current_max: Output current with VOUT held at 3.0, 1.5 and 0 V, VIN 3.0 to 5.5 V (input current) | at most 150 mA | 0.06725 to 117 mA | 125.19 (ss_hot vdd=5.5 vhold=1.5) mA | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| recovery: VOUT error from 3.3 V after leaving dropout, from FAULT's release | at most 3 % | 0.2423 to 0.8978 % | 1.7898 (ff_hot iload=0.0) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| recovery_fault: FAULT falling edges after FAULT's release on leaving dropout | at most 0 | 0 to 0 | 0 (tt iload=0.0) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| fault_hold: VIN down to which FAULT stays below 0.4 V, VIN falling from 5 V to 0 V | at most 1.5 V | 0.9248 to 0.9248 V | 1.0367 (ss_cold iload=0.001) V | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| dip_intervals: FAULT low intervals for one VIN dip into the flag's band, 10 and 50 mA | at most 1 | 1 to 1 | 1 (tt iload=0.01 vdip=3.2) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| dip_recovery: VOUT error from 3.3 V after FAULT's release from a VIN dip (from the dip where FAULT stays high) | at most 3 % | 0.03613 to 0.2357 % | 0.46638 (ff_cold iload=0.01 vdip=3.35) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| ot_trip: Over-temperature sensor: rising trip temperature | at least 140, at most 170 C | 154.3 C | 153.97 (ss_hot) C | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| ot_hysteresis: Over-temperature sensor: rising trip less release | at least 10, at most 30 C | 13.6 C | 13.549 (ss_hot) C | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| ot_clear_125: Over-temperature sensor: OT set at 125 C (1) or clear (0) | at most 0 | 0 | 0 (tt) | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| ot_fault_delay: FAULT falling after OT rises, 2 C above the trip | at most 10 us | 0.1752 us | 0.19519 (ff_hot) us | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| ot_current: Over-temperature sensor's own current from VIN at 27 C, OT clear | at most 5 uA | 4.069 uA | 4.0693 (tt) uA | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| ot_trip_vin: Over-temperature sensor: rising trip temperature at VIN 3.0 and 5.5 V | at least 140, at most 170 C | 154.3 to 154.3 C | 154.32 (tt vdd=3.0) C | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| ot_hysteresis_vin: Over-temperature sensor: rising trip less release at VIN 3.0 and 5.5 V | at least 10, at most 30 C | 13.23 to 13.6 C | 12.911 (ss_hot vdd=5.5) C | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| lost_reference: FAULT held below 0.4 V after VREF falls to 0 or 0.9 V in 10 us, from the fall's start | at most 50 us | 0.7367 to 2.356 us | 2.6412 (ff_cold vref_end=0.9) us | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| lost_bias: FAULT held below 0.4 V after IBIAS opens in 10 us, from the opening's start | at most 50 us | 9.071 us | 10.18 (ss_cold) us | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| vl_ratio_mismatch: Falling VL over the regulator's own dropout, over mismatch | at least 1.1, at most 5 | 1.609 to 3.087 * | 1.6093 (tt iload=0.05 sample 22) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| hysteresis_mismatch: Flag hysteresis VH - VL, over mismatch | at least 5, at most 50 mV | 6.226 to 39.46 * mV | 6.2262 (tt iload=0.001 sample 11) mV | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| regulation_mismatch: VOUT error from 3.3 V in regulation, DC and load step, over mismatch | at most 3 % | 0.8573 to 1.756 * % | 1.7556 (tt esr=0.01 vdd=4.4 sample 22) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| ot_clear_125_mismatch: Over-temperature sensor: OT set at 125 C, over mismatch | at most 0 | 0 to 0 * | 0 (tt only_hot=1 temp=125 sample 1) | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| current_limit_mismatch: Output current limit, over mismatch | at least 50 mA | 100.8 to 125.8 * mA | 100.8 (tt sample 21) mA | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| ot_trip_mismatch: Over-temperature sensor: rising trip over mismatch, mean +- 3 sigma, VIN 3.0 and 5.5 V | at least 140, at most 170 C | 146.7 to 161.4 * C | 146.71 (tt vdd=3.0, 3sigma of 30 samples) C | ot_sensor extracted, 2 other blocks schematic | met on the schematic |
| loadstart: VOUT error from 3.3 V for a 0 to 50 mA step after a zero-load power-up | at most 3 % | 1.617 to 1.797 % | 2.6032 (ff_hot esr=0.01 vdd=4.4) % | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| loadstart_fault: FAULT low intervals for a 0 to 50 mA step after a zero-load power-up | at most 0 | 0 to 0 | 0 (tt esr=0.01 vdd=4.4) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| refsag: VOUT under 90% of 3.3 V with FAULT not low, VREF sagging from 1.2 to 0.9 V at 0.15 V/ms | at most 10 us | 0 us | 0 (tt) us | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| refsag_release: FAULT released and VOUT within 3% once VREF is back at 1.2 V after a sag (1 = yes) | at least 1 | 1 | 1 (tt) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| no_fault_mismatch: FAULT falling edges in regulation, over mismatch | at most 0 | 0 to 0 * | 0 (tt esr=0.01 vdd=4.4 sample 1) | dropout_detector, pass_stage, ot_sensor extracted, 7 other blocks schematic | met on the schematic |
| detector_hysteresis: Detector alone: VH - VL at the sense current of 1, 10 and 50 mA of load | at least 5, at most 50 mV | 7.286 to 37.39 mV | 6.0548 (ff_cold isns=1e-06) mV | dropout_detector extracted | met |
| replica_ratio: Pass stage alone: 1000 * ISNS over the pass current at 1, 10 and 50 mA of load | at least 0.97, at most 1.03 | 0.9979 to 0.9991 | 0.99691 (ff_cold iload=0.001) | pass_stage extracted | met |
| ot_trip: Over-temperature sensor alone: rising trip temperature | at least 140, at most 170 C | 154.3 C | 153.97 (ss_hot) C | ot_sensor extracted | met |
<!-- end of results table -->

## Model, threshold curve, error budget and datasheet

model/ldo.va is a Verilog-A model of `ldo` with the same pins, for OpenVAF and ngspice, in
continuous time only: the pass resistance against temperature with a process factor, the loop's
dominant pole, R0 and R1 from the kit's resistor unit (its sheet-resistance corner and temperature
coefficients), and the two comparators as smooth gain stages whose hysteresis comes from internal
positive feedback, and the over-temperature trip as one more such stage on the die's temperature.
It models the flag's static thresholds only: its loop gain, pole and slew are fixed in the model,
not taken from the cells, and its current limit, undervoltage offset and quiescent current are the
typical corner's (the runs named beside each default in model/ldo.va), so it is no model of
regulation, load steps, stability or a lost reference. The sign-off's `model` bench takes its
parameters at each corner from simulations of the blocks alone (never of the assembled regulator),
runs the model and the transistors on the flag bench's ramp at 50 mA, and prints the difference in
VL (row model_vl).
A planted wiring fault (tests/faults/replica_drain_on_isns.patch: the sense replica's drain tied to ISNS, past its cascode) must make that row fail.

- `make threshold-curve`: the model over 20 loads (0.1 to 50 mA) and five temperatures,
  doc/threshold_curve.csv and .png.
- `make error-budget`: the VL/dropout ratio's error at 10 and 50 mA in four terms, each from
  simulation of the transistors (five corners, 30 fixed-seed mismatch samples), doc/error-budget.md.
- `make datasheet`: doc/datasheet.md and its curves, from the last `make test` runs and the
  application-note benches (faulthold, reverse) at tt.

![threshold curve](doc/threshold_curve.png)

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the leaf blocks and the ldo wrappers, hand-written SPICE |
| layout/ | the layout scripts of the dropout detector, the pass stage and the over-temperature sensor (Magic, the kit's device generators), their shared runner (kit.py), the extraction with parallel fingers merged (extract.py), the GDS instance reader for the centroid test (instances.py) and the picture writer |
| model/ | the Verilog-A model (ldo.va), the `model` bench's driver and its parameter extraction |
| benches/ | one ngspice deck per bench: dropout, flag, regulation, uv, loop, iq, ilimit, startup, recovery, sensehold, limitloop, detector, replica (the pass stage alone); otsense (the over-temperature sensor, temperature stepped by the deck); dip (one flag per event), lostref and lostbias (the fail-safe flag); refsag (a sagging reference); loadstart (a load step after a zero-load power-up); faulthold and reverse (application notes); budget (the error budget); harness.inc and board.inc (the board around the IP) |
| measure/ | the benches' posts: refuse a run whose ngspice log shows an operating point from the transient fallback, read the raw files (spicelib), print `name = number` |
| sizing/ | the sizing equations, with kit points from ngspice |
| signoff/ | the sign-off configurations, the locked limits files, the pending list, the crossings configuration |
| tests/ | pytest: measurement code on synthetic cases (tests/cases/), sizing against the netlists, the layout's placement; planted faults (tests/faults/) |
| doc/ | the datasheet, the design notes, the design review's findings and fixes (design_review.rst), the error budget, the threshold curve, the crossings table, the layout pictures |
| tools/ | the writers of the results table, the crossings table, the threshold curve, the error budget and the datasheet; the junction-area rule; the minutes per bench of a sign-off run (bench_time.py) |
