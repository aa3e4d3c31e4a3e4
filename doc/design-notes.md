# Design notes

Three parts: the architecture of the blocks added after the first sign-off (the over-temperature
sensor, the fail-safe flag and the FAULT release), with their budgets and how their benches read
them; the plan of the repairs that keep the rail and the flag truthful from any start (no wind-up,
a sagging reference, the sensor at VIN 3.0 V); then the failures met, their causes and their fixes.

# Part 1. Architecture: over-temperature sensor, fail-safe flag, one flag per event

This part was written before the circuits and reviewed once, by the review of the plan
(doc/design_review.rst, rows P1 onwards); where the review changed it, the text below is the
changed plan.

## Ports

| cell | ports | change |
|---|---|---|
| ot_sensor (new) | VIN GND VREF NB PB OT | OT = VIN when hot or when the bias is lost; drives fault_output's OT, which was tied to GND |
| uv_comparator | VIN GND UVS VREF NB PB UV | gains PB and a reference check: UV rises when VREF is lost or sags |
| fault_output | VIN GND DO UV OT FAULT (as before) | release delay sized from the loop's recovery |
| error_amp | as before | tail headroom; room for EAO and GATE towards VIN |
| ldo and its wrappers | as before | Xot between bias and fault_output; OT no longer GND |

## Over-temperature sensor (ot_sensor)

**What it must do.** OT rises between 140 and 170 C at every corner's process, VIN and resistor
setting; it falls again 10 to 30 C below its own rising trip; it never rises at 125 C, at the
corners and over 30 fixed-seed mismatch samples; it draws at most 5 uA at tt. FAULT falls within
10 us of OT. These are project rows (the specification gives OT no numbers).

**Topology.** A self-biased PTAT core compared with VREF:

- Core: a beta-multiplier of two NMOS with common gates, MA (one unit) and MB (K = 8 units), both
  in weak inversion, under a PMOS mirror from VIN. MB's source sits on RP; both sources sit on a
  common resistor RT to GND, which carries both branches, so the top of RT stands at
  VPTAT = 2*I*RT with I = dVS/RP, where dVS is the sources' difference. In this kit dVS is not
  UT*ln(K): the 5 V NMOS's drain current moves with its source at only 0.66 of the ideal
  weak-inversion slope, so dVS is 1.47 to 1.54 times UT*ln(K) from -40 to 170 C (review P1).
  VPTAT is then nearly, not exactly, proportional to absolute temperature; the slope factor's drift
  is in every corner's run. RP, RT and the hysteresis share RTH are whole numbers of one
  res_high_po unit, so the sheet-resistance corner, the head resistance and the temperature
  coefficients cancel.
- Sizing: about 0.75 uA a branch at 27 C; RT/RP set from simulation for the trip at 155 C (about
  5.2, not the ideal 7.8, which would trip at 7 C). The NMOS pair is long (L = 4 um) and wide enough
  to stay in weak inversion up to 170 C.
- Supply rejection (review P2): with a plain mirror the PMOS diode sits at VSD 1.2 V against 3.7 V
  on the other side and MB's drain moves with VIN, which moves the trip 23 C from VIN 5.5 to 3.0 V.
  The PMOS mirror is cascoded (wide swing) and MB's drain is cascoded, so both sides of the core
  see the same drain voltages at any VIN; the core's gate reaches 2.34 V at most, under the
  cascodes' 2.6 V of compliance at VIN 3.0 V. The trip moves at most 2 C over VIN 3.0 to 5.5 V.
- Devices at 170 C and beyond (review P3): the kit's pfet_g5v0d10v5 model stops ("Vsat not
  positive") at 168 C and above in its bins with W >= 2 um and L >= 8 um. Every PMOS of the sensor,
  and of the blocks its bench loads, has L <= 4 um; a long device is a series stack of such
  segments. A run that aborts is an error of the bench, never an OT-clear reading.
- Mismatch budget (review P4): a mirror error e moves VPTAT by e*(1/ln(K) + 1/2), 0.98*e: 4.2 C
  for 1%. The mirror is sized for 0.5% sigma (stacked strong-inversion devices of large area):
  2.1 C a sigma. The pair's VT mismatch acts against dVS (about 107 mV at 155 C): 1.6 C a sigma
  at 0.4 mV. RT/RP 0.5 C, comparator 0.4 C a sigma (1 mV against 2.5 mV/K). Three sigma: 8.2 C.
  With process and resistor corners +-2 C and VIN +-2 C the trip stays inside 140 to 170 C when
  it is centred at 155 C.
- Comparator: an NMOS pair (VPTAT against VREF) with a PMOS mirror load and an output inverter,
  as the undervoltage comparator; its tail and every other current of the sensor are copies of
  the core's, so the sensor needs neither NB nor PB once running.
- Hysteresis: RTH, about 5% of RT, at the foot of RT, shorted by an NMOS switch (source at GND,
  gate at OT's complement) while OT = 0. When OT rises the switch opens, VPTAT steps up by 5%, and
  OT falls again only when the temperature has dropped by 21 to 25 C (the slope factor's drift
  widens it from 20 C). The switch's on-resistance is under 0.2% of RT.
- Start-up: the core has a zero-current state. A small NMOS pulls the mirror's gate down while a
  start-up node is high; the node is charged by a fraction of a PMOS unit from PB and pulled low by
  an NMOS on the core's gate once the core runs. The start-up device is off and long in
  operation: 22 pA of leakage at 165 C, against 0.75 uA.
- Lost bias (found by the lostbias bench at tt, before any circuit: FAULT fell only 134 us after
  IBIAS opened, as NB decays slowly through the bias diode and the comparators starve): a copy of
  the core current (about 0.25 uA) is compared with a long NB device (about 1 uA while the bias is
  there). When IBIAS opens, NB falls under 0.85 V within 10 us, its device's current falls to
  nanoamperes, and the node between them rises: OT is set. OT is so the sensor's flag for
  over-temperature and for a lost bias; FAULT does not tell them apart.
- Current budget (tt): core 1.5 uA (the review's P8), comparator 0.75 uA, bias check 0.25 uA,
  start-up 0.3 uA (off once running), inverters none static: about 2.8 uA against 5 uA.
- A lost reference: with VREF at 0 V the comparator sees VPTAT above it and sets OT. Its trip
  scales one to one with VREF: with VREF sagged to 0.9 V, OT rises from 40 to 50 C upwards
  (review P6), so at 27 C and -40 C that case is left to the reference check below.

**Its bench (otsense).** The sensor alone, with the bias cell for NB and PB, fault_output behind
OT and the harness's FAULT pull-up. ngspice has one temperature for a whole run, so the bench
steps it between runs (`option temp`), each run a short transient that starts in the state under
test: the comparator's output node and OT are set by `.ic` for OT clear (rising trip) or OT set
(release). A run whose first point is not in the state asked for is an error, and so is a run
that aborts. Bisection on the temperature between 100 and 190 C for the rising trip (OT clear at
the start, set at the end means above the trip), and between 60 C and the trip for the release,
each to 0.5 C. Figures: otsense.trip_c, otsense.release_c, otsense.hyst_c = trip - release,
otsense.iq_ua (the sensor's own current from VIN at 27 C with OT clear), otsense.ot_at_125 (1 if
OT is set at the end of a run at 125 C started clear, else 0), otsense.fault_delay_us (a run 2 C
above the trip, started clear: FAULT's fall at 1.65 V after OT's rise at VIN/2). The rows' reason
says that the bench sets the temperature itself.

**Project rows** (signoff/mobilerailguard.toml): ot_trip 140 to 170 C and ot_hysteresis 10 to
30 C at every corner; ot_clear_125 (ot_at_125 at most 0) at every corner and over 30 samples at
tt; ot_fault_delay at most 10 us; ot_current at most 5 uA at tt; the locked quiescent row stays met
with the sensor in ldo.

**Model.** model/ldo.va gains OT: one more smooth comparator, on temperature ($temperature), whose
state has internal positive feedback, with its trip and hysteresis taken by the model bench from
the otsense bench at the same corner. The threshold curve and the datasheet show the trip.

## Fail-safe flag

**Case.** VREF falling from 1.2 V to 0 V with the regulator running: VOUT follows VREF down to
0.43 V, but the undervoltage comparator compares UVS with the same reference and stays quiet:
FAULT high on a dead rail.

**Path.** A reference check inside uv_comparator: an NMOS with VREF on its gate (the w=2 l=2
unit at three times its length) against a quarter-unit PMOS source from PB (w=4 l=8, about
1.1 uA) balances where VREF stands 30 to 85 mV under NB, the bias diode's VGS at 5 uA: VREF 0.95
to 1.13 V over the corners and VIN 3.0 to 5.5 V. Below it its output pulls the comparator's OUT
node low, so UV rises and the comparator's own hysteresis switch engages. VREF at 1.2 V stays
70 mV clear of it at ss_cold; VREF lost (0 V) or sagged to 0.9 V trips it at every corner within a
few microseconds of the fall. The plan first had a coarse undervoltage trip that compared UVS
with NB (review P5 sized it); it was replaced by this check because VOUT, with the pass device
off, falls only as fast as the load discharges 1 uF (330 us with 10 mA at 3.3 V): a VOUT-based
trip can flag within 50 us only above 2.84 V, and NB's spread over the corners (+-6%) does not fit
between that and the main trip (design notes, part 3, "Lost reference flagged after 75 us"). A
reference that sags by less than the check needs is not flagged: VREF between the check's trip and
1.13 V holds VOUT under the main trip with UV quiet (VOUT 2.6 to 3.1 V at ff_hot, next to nothing
at ss_cold). The IP has no second precise reference. OT also sets on a lost reference, and on a
sag to 0.9 V at the hot corners.

**Rows.** lost_reference (VREF 1.2 V to 0 V, and to 0.9 V, in 10 us, VIN 5 V, 10 mA resistive
load): FAULT under 0.4 V within 50 us of the fall's start and held to the run's end; lost_bias
(IBIAS 5 uA to 0 in 10 us, same load): the same. Both at every corner; they drive VIN themselves
at 5 V (the rows' reason says so). Planted fault: a patch that removes the reference check's pull
on OUT must fail lost_reference; it does so at the sag to 0.9 V at tt and the cold corners, where
OT does not act.

## One flag per event: the release delay

**Case.** VIN from 5.0 to 3.35 V in 1 us at 10 mA: FAULT falls when VIN - VOUT crosses VL, DO
clears 3.4 us later while VOUT sags (VIN - VOUT above VH), and sets again when the loop has
pulled VOUT back: two low intervals, since FAULT's release delay (2.5 us) is shorter than the
loop's recovery.

**Fix.** fault_output's release delay RD*CD made twice the longest gap between DO clearing and
setting again in the dip bench over the corners. The dip bench, run first with the delay as it
was (`signoff sim signoff/mobilerailguard.toml dip`, schematic, 2026-12-24), gives gaps of 5.06 us
(tt), 4.03 us (ss_cold) and at most 1.5 us elsewhere: a release delay of 10 us. The falling path
stays tens of ns. Cost: on the flag bench's slow ramps a release delay d reads VH late by d*r;
the bench extrapolates its two rates to zero rate as V0 = (V3*sqrt(r2) - V2*sqrt(r3))/(sqrt(r2) -
sqrt(r3)), which turns that linear lag into -d*sqrt(r2*r3) (r2 = 50, r3 = 12.5 V/s): VH and the
hysteresis read low by d*25 V/s, 0.25 mV at 10 us against 5.62 mV at 1 mA, ff_cold. Twice the
gap is the rule; a delay over 15 us would first need that hysteresis budget met another way.

**Rows.** dip bench: VIN 5.0 V to 3.2 and 3.35 V in 1 us, held 200 us, back in 1 us, at 10 and
50 mA, every corner; dip_intervals (FAULT's low intervals) at most 1; dip_recovery (VOUT's error
from 3.3 V after FAULT's release) at most 3%. A dip that never crosses VL gives zero intervals
and no release; its dip_recovery is then VOUT's error from the dip's start, since FAULT high says
that the rail is good.

## Error amplifier headroom

- Tail: at ss_cold, VIN 4.4 V, the tail has 17 mV of VDS over its VDSAT and carries 4.33 of its
  5 uA, since the pair's VGS (with body effect) leaves it about 0.23 V. Target: VDS - VDSAT at
  least 0.1 V at ss_cold from VIN 3.0 V up, tail current within 2% of its value at tt; by a pair
  deeper in weak inversion and, if that is not enough, a tail of lower VDSAT from a local diode.
- EAO and GATE: at ff_hot, VIN 5.5 V, 0 mA the pass device needs GATE 0.29 V under VIN, so EAO
  sits at 4.53 V and the mirror's output device (w=1 l=8, VDSAT near 1 V) and the follower's
  source (M5) are in triode; the OTA's gain collapses and VOUT is 1.34% high. Target: EAO able to
  sit 1.0 V under VIN with the mirror saturated (mirror of lower VDSAT, balance re-centred by the
  divider's vernier), at no cost in the 50 mA dropout (GATE's floor) or the phase margin.
- Row: phase_margin_zero_load, project row: the loop bench at 0 mA, both ESR limits, every corner,
  at least 45 deg, with the bench's own operating-point guard unchanged.

## Quiescent budget at tt (locked row: at most 80 uA)

59.5 uA today; the sensor about 2.8 uA, the reference check 1.1 uA: about 63.4 uA, plus
whatever the error amplifier's repair adds (at most 5 uA): 68.6 uA.

# Part 2. Plan: the rail and the flag truthful from any start

Runs beyond the sign-off's rows found three ways in which VOUT or FAULT disagrees with the truth in
ordinary use. This part was written before the circuits, from scratch runs of each case, and
reviewed once, by the review of the plan (doc/design_review.rst, rows Q1 onwards); where
the review changed it, the text below is the changed plan. `S` stands for `signoff sim
signoff/mobilerailguard.toml`; every figure is from the schematic (the detector extracted).

## Wind-up after a zero-load power-up (error_amp)

**Case** (bench loadstart, new): VIN 0 V to the corner's VIN in 10 us at zero load, then 0 to
50 mA in 1 us at 300 us and back at 400 us, 1 uF with 10 or 100 mohm. Today 12 of 20 points at
the five corners, VIN 4.4 and 5.5 V, leave the 3% band: 3.887% at ss_hot, 3.794% at ff_hot (VIN
4.4 V, 10 mohm), 3.445% at tt (`S loadstart --corner C --at vdd=4.4,5.5`); FAULT stays high.

**Cause.** VOUT overshoots its regulated level by 19 to 30 mV at power-up and the regulator
cannot sink: VOUT falls back only through the divider, 3.4 to 4.8 mV/ms. The OTA's DC gain (about
43 from VOUT) turns that excess into 0.7 to 1.1 V of EAO above its zero-load level: EAO runs to the
mirror's triode edge and GATE to VIN. When the load steps, EAO falls at about 0.45 V/us and the pass
device conducts only once EAO is back near its zero-load level, 1 to 2 us late, while 50 mA
discharges 1 uF at 50 mV/us: 42 to 65 mV more dip than the same step from the operating point. A
50 to 0 mA release winds the amplifier up in the same way, so a power-up without overshoot would
not repair it.

**Plan.** An EAO clamp keyed on a replica of the pass device: MZ, 100 fingers of the pass device
on GATE and VIN (a tenth of its current), in pass_stage beside the pass fingers (review Q7), its
drain X a new port of pass_stage and error_amp, against a sink of about 60 nA from the tail's local
diode in error_amp; its drain X sits at VIN while the pass device carries more than
I_T = 10 x 60 nA, and falls when it carries less. MK, a PMOS follower from X, then pulls EAO down
until the pass device carries I_T: the amplifier is held where the pass device just conducts, not
at its rail. I_T (0.45 to 0.7 uA over the corners) lies 5 to 10 times under the smallest zero-load
current (3.4 uA, ss_hot: the divider), so VOUT still falls through the divider while clamped, and
in regulation (at least the zero-load current) MK is off. The clamp draws I_ref only (0.06 uA).
The clamp leaves the power-up overshoot itself (VOUT 3.351 V before the step at ff_hot, 1.55% of
the 3%), which falls only through the divider; so the same detector switches a small sink on VOUT
(100 to 200 uA) while X is low, that is while the pass device carries under I_T and VOUT stands
above its level, and no current otherwise (review Q6). Its figures come from `S` runs only, with
signoff's start-up file (review Q5).
Alternatives weighed: a sink on VOUT above the regulated level (it needs the same pass-off
detector, since a fixed VOUT threshold cannot sit between the zero-load levels, 3.307 to 3.324 V,
and 3.3 V; and it puts a second output device in the loop); a power-up without overshoot (leaves
the release's wind-up).

**Where it must not act**: regulation (the pass device carries at least the zero-load current);
current limit and a short (the pass device carries 100 mA or more, X at VIN, the clamp never
opposes the current limit's pull on EAO); start-up and leaving dropout (the pass device conducts
until VOUT passes its level); a lost IBIAS (I_ref falls, X rises to VIN, the clamp lets go). What the
loops see is capacitance: MZ's gate, a tenth of the pass device's, on GATE.

**Rows** (project): loadstart (VOUT's largest error from 3.3 V from the step to the end, at most
3%) and loadstart_fault (FAULT's low intervals from 50 us before the step, at most 0), at every
corner, VIN 4.4 and 5.5 V, ESR 10 and 100 mohm. Expected 2.2 to 2.5% at the worst points.

## A sagging reference (uv_comparator's reference check)

**Case** (bench refsag, new): VIN at the corner's value, 10 mA resistive load, VREF from 1.2 V to
0.9 V at 0.15 V/ms, held, then back to 1.2 V over 1 ms. VOUT follows VREF (VOUT/VREF 2.746 to
2.750), and the undervoltage comparator compares a divider tap with the same VREF, so it never trips.
Today's check (VREF against the bias diode's VGS) trips at VREF 0.954 to 1.136 V over the corners
and VIN 3.0 to 5.5 V: at tt VOUT stays under 2.97 V with FAULT high for 158.8 us (`S refsag
--corner tt`; FAULT falls at VOUT 2.922 V). At the hot corners the over-temperature sensor (VP
against the sagging VREF) catches it first.

**Window.** FAULT must be low whenever VOUT < 2.97 V (VREF under 1.080 to 1.082 V), and never at
VREF 1.2 V: the check's falling trip must lie over about 1.093 V (with the error amplifier's offset
over mismatch and the check's delay) and its release under 1.2 V, over process, resistors,
-40 to 125 C, VIN and three sigma of mismatch.

**Plan.** A yardstick from a PTAT and a CTAT term, compared with VREF by a small comparator that
pulls the undervoltage comparator's OUT low (as today's check does, so UV's own hysteresis switch
engages). PTAT: a cascoded copy of the over-temperature sensor's core current (I = dVS/RP, a new
output port of ot_sensor) through RY, whole units of the sensor's own resistor, so that sheet,
heads and temperature coefficients cancel in RY/RP. CTAT: the gate voltage of an NMOS of the specification's list (the
review refused a vertical PNP of the kit, which the specification's device list does not hold: Q2);
the NMOS's process spread (about +-23 mV) then takes most of the window, so the check is centred
in it, the copy's mirror built from exactly the core's segment (Q1), and the samples run at tt and
at the corners that bound each edge (Q4). The comparator's output switches a unit of the yardstick's string for
its own hysteresis. The sensor's core runs from itself, so the yardstick stays with IBIAS lost;
with VREF at 0 V the comparator's VREF side is off and the check trips outright.
The copy carries one branch or less,
so that the sensor's own current with it stays under its 5 uA row (Q3). The sensor's mirror
geometry is so an interface of the reference check.

**Rows** (project): refsag (time with VOUT under 2.97 V and FAULT at or above 0.4 V, at most
10 us) and refsag_release (FAULT high and VOUT within 3% at the end, VREF back at 1.2 V), at every
corner; no_fault_mismatch (the regulation bench's FAULT low intervals over 30 samples at tt, VREF
1.2 V, at most 0); lost_reference stays.

## The over-temperature trip at VIN 3.0 V (ot_sensor)

**Case.** otsense at VIN 3.0 V: trip 161.7 C at tt against 156.8 C at VIN 5.0 V (`S otsense
--corner tt --at vdd=3.0`); 30 samples at tt, VIN 3.0 V: 155.0 to 168.7 C.

**Cause.** MP4C, the cascode of the quarter copy into NC's diode MCD, has 0.149 V of VSD against a
VDSAT of 0.318 V (op at tt, VIN 3.0 V, 150 C), so NC's share of RT's current falls and VP with it.
It cannot be cascoded at VIN 3.0 V: NC must sit at VS + VDS(MB) + VGS(MBC), and MBC's VGS, with its
body at GND and its source near 1.5 V, is about 1.04 V: NC is at least VP + 1.3 V, 2.5 to 2.6 V near
the trip. A cascoded PMOS copy needs the mirror's VDSAT (0.28 V, set by the common gate) plus its
cascode's (0.3 V): VIN of at least 3.1 to 3.2 V. No width of MP4C helps: its saturation margin is
PC + |VTP| - NC, whatever its width.

**Plan.** NC's copy without a cascode, made long instead: nine segments of l=4 (L = 36 um, three
times the mirror's) straight into MCD, so that its current moves little over a VSD of 0.35 V
(VIN 3.0 V, 170 C) to 3 V (VIN 5.5 V); about a third of a branch, which also centres the trip
(RT's current 2.31 branches). MCD w=1.4 (was 1), NC 50 to 60 mV lower, shared between MBC's VDS and
MB's. The mirror's matched pair MP1 and MP2 in six segments w=10 l=4 (the same W/L, four times the
area, each segment its own mismatch draw): the 30 samples showed the mirror dominating the trip's
spread. Candidate figures (`S otsense --corner tt,ss_hot,ff_hot --at vdd=3.0,5.5`): trip 155.0 to
155.7 C at VIN 3.0 and 5.5 V, spread over VIN at most 0.7 C (today 6 C); hysteresis 13.7 to
14.6 C; 30 samples at tt (`--samples 30`): sigma 1.84 to 1.88 C (today 4.13 C), mean +- 3 sigma
149.95 to 161.53 C. At VIN 3.0 V, 170 C, OT set, every cascode keeps its VDSAT (MBC has the least
room: VDS 0.089 V against a vdsat of 0.079 V at ss).

**Rows** (project): ot_trip_vin and ot_hysteresis_vin (otsense at VIN 3.0 and 5.5 V, every
corner); ot_trip_mismatch (the trip over 30 samples at tt, VIN 3.0 and 5.5 V, mean +- 3 sigma inside
140 to 170 C).

## Quiescent current at tt (locked row: at most 80 uA)

65.8 uA today; the wind-up clamp 0.06 uA, the sensor's longer third copy about 0.06 uA, the
reference check's copy and comparator about 1.4 uA more than today's check: about 67.3 uA.

# Part 3. Failures met, their causes and their fixes

Each entry: what failed, why, and what was changed. Figures name the run that made them.

## Pass device as copies (m) or as one 6 mm finger
*Superseded by "Replica ratio at the process corners" below: the pass device is now the
replica's finger with m=1000 (mult=1000), not one w=6000 nf=1000 instance.*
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
  Still tight at ss_cold: a risk to watch at the corners.
- **Falling trip 94.43% at ff_hot** and 2.9 uA through the inverter while UV = 1. Cause: the
  l=0.5 inverter's switching point and the hysteresis switch on the output node. Fix: inverter
  PMOS w=2 l=1, NMOS w=1 l=8, switch moved to the stack's foot: +0.9 mV at UVS, 5 nA.
- **Mismatch runs all alike**: `.option seed=N` after the kit header was ignored (the header's
  seed=1 came first). Fix for block benches: the seed option before the header.

## Detector threshold: VL/dropout 5.7 at 10 mA, tt
- **What**: with R1 = 19 units (m*R1 = 5.9 kohm, the first estimate, for VL near 0.36 V at
  50 mA) the flag bench gave VL/dropout = 5.66 at 10 mA, tt, over the 5.0 limit.
- **Cause**: the pass device is stronger than first estimated: dropout at 50 mA is 86 to 135 mV
  over the corners (dropout bench), not about 200 mV, so that VL is far above it; and the
  ratio at 10 mA is about 1.7 times the ratio at 50 mA.
- **Fix**: R1 set by the sizing rule, VL/dropout = 1.3 at 50 mA at the worst corner, from the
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

  Dropout is largest at ss_hot in this design (the first estimate expected the cold corners): the datasheet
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
  loop bench refused its operating point, VOUT 3.336 V, over the 1% that the loop post allows.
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

## Flag margins over corners, crossings and mismatch
Corners: `signoff sim signoff/mobilerailguard.toml flag --corner C --at iload=0.001,0.01,0.05
--samples 0` (detector extracted, other blocks schematic), 2026-12-24. Crossings: doc/crossings.md.
Mismatch: the same with `--corner tt --samples 30`.
- **What**: with R1 of 9 units VL/dropout was 1.155 at 50 mA at the crossing of slow transistors,
  low resistors, 125 C and 4.4 V, and the hysteresis 5.56 mV at 1 mA, ff_cold; 20 mismatch seeds
  at tt spread them by -4% and -7%.
- **Cause**: R1 had been set for 1.3 at the five corners only; and both flag figures spread with
  the mirrors' mismatch: at 1 mA the fixed share (the bias diode against the fixed-share stack),
  at 50 mA the sense chain (replica finger against the pass device, MN2 against MN1).
- **Fix**: R1 of 10 units; MN1 and MN2 of twice the area (10 and 2 units). The ratio's room is
  the same at both ends: the lowest nominal figure times (1 - 3 sigma) against 1.1, the highest
  times (1 + 3 sigma) against 5.0.

| figure | worst nominal (where) | 3 sigma at tt | worst with 3 sigma | limit |
|---|---|---|---|---|
| VL/dropout, 50 mA | 1.284 (ss, low R, 125 C, 4.4 V) | 6.2% | 1.20 | at least 1.1 |
| VL/dropout, 10 mA | 4.195 (ff, high R, -40 C, 5.5 V) | 10.1% | 4.62 | at most 5.0 |
| hysteresis, 1 mA | 5.62 mV (ff_cold) | 10.2% | 5.05 mV | at least 5 mV |
| hysteresis, 50 mA | 45.52 mV (ss_hot) | 9.4% | 49.8 mV | at most 50 mV |

  The hysteresis window is set by the tracking itself: h(50 mA)/h(1 mA) = (50 + 10.5)/(1 + 10.5)
  = 5.3 with the fixed share equal to 10.5 mA of load, times 1.47 for the resistor over its corners
  and temperature, against the 10 that the limits allow; 3-sigma mismatch at both ends leaves
  1% and 0.4%. A larger fixed share would narrow it, but widens VL/dropout between 10 and 50 mA by
  the same factor, where the ceiling has 8% left; so the fixed share stays. The drawn detector's
  wiring moves the hysteresis by under 0.15 mV (block bench, extraction against schematic).
  Mismatch is drawn at tt only in the sign-off (rows vl_ratio_mismatch and hysteresis_mismatch):
  there the lowest sample is 6.39 mV at 1 mA and the highest 39.8 mV at 50 mA.

## Flag bench: FAULT's delay read on one-microsecond steps
- **What**: on the extraction the flag post stopped at tt, 1 mA: "FAULT fell 0.379 us before
  VIN - VOUT reached the static VL 36.08 mV"; the same error at the crossing of fast transistors,
  high resistors, -40 C, 10 mA, on the schematic.
- **Cause**: run 1 stepped at most 1 us, 1 mV of VIN at 1 V/ms, while fault_delay is timed from a
  static VL known to 0.1 mV: one step is about 1 us of delay either way.
- **Fix**: a fourth run for the delay, from 0.1 V above VL through VL at 1 V/ms in 20 ns steps
  (23 s a run in place of 8 s); the slow runs step at 20 uV of VIN. tt, 1 mA, extraction: 1.54 us.
  A first version of run 4 left the PWL's first time and its low level at run 1's values, so VIN
  jumped 0.34 V at once and the delay read 0.17 us; both now take the run's own values.

## FAULT released with VOUT under 97% on leaving dropout
- **What**: VIN 3.0 V, then 5.5 V in 1 us: VOUT 3.03 to 3.23% low at FAULT's release at 1 mA
  (ss_hot, ss_cold) and 50 mA (ff_hot, ff_cold) (`signoff sim ... recovery`, schematic).
- **Cause**: FAULT was released as soon as UV cleared at the comparator's rising trip (95.3%),
  and the pin crossed 1.65 V 0.7 us later; VOUT, climbing at the current limit, was then near 96%.
- **Fix**: fault_output releases FAULT through RD (1.17 Mohm) against CD (3 pF): about 2.5 us
  after DO, UV and OT clear, while FAULT still falls within tens of ns. Recovery 0.25 to 1.9% at
  those points, FAULT released 3.1 to 10.8 us after the step. The undervoltage trip is untouched.
  The release lag adds d*sqrt(r2*r3) = 2.5 us * 25 V/s = 0.06 mV to the flag's rising threshold.

## FAULT delay over 2 us on the extraction (stretch row)
- **What**: fault_delay 2.16 us at ff_hot, 10 mA, with the detector extracted (1.75 us on the
  schematic); 2.01 us at 50 mA.
- **Cause**: the first stage integrates through the trip; the extraction adds the pair's
  gate-drain fringe inside the kit's cell and the wiring of A and B.
- **Fix**: tail of three units (15 uA, quiescent 54.3 to 59.5 uA at tt) and the cross-coupled load
  at half the gate area (w=10 l=2.5, the same W/L): 1.89 us at ff_hot, 10 mA; the drawn cell is
  then 100.3 x 113.3 um, 11217 um^2, still DRC and LVS clean (`signoff run signoff/dropout_detector.toml`). At the crossing of
  slow transistors, low resistors, 125 C, 10 mA it is still 2.09 us (doc/crossings.md), and the
  tt mismatch samples reach 2.08 us at 50 mA: the stretch row is met at the five corners, not with
  margin.

## pass_stage split into three leaves
- **What**: the hold loop and the current-limit loop had no port to open them at.
- **Fix**: pass_stage keeps the pass device, the two replicas, their cascodes and the clamp's
  diode (output K); sense_hold holds the hold amplifier (input DR, output Y); current_limit holds
  the copy stack, the reference, the foldback and the pull-up on EAO (input K). ldo wires them;
  ldo_hold opens DR, ldo_limit opens K. Both breaks are at a low-impedance driver (MC's source, a
  diode) into gates.

## Current limit in a short and at low VIN
- **What**: VOUT held at 0 V, VIN 3.3 V, tt: 333 mA; 290 mA at VOUT 1.5 V (scratch, VOUT held by a
  source). With VOUT held at 0 V, L sat at 0.17 V (clamp fully asked for) while EAO stayed at
  0.26 V: MCL's 500 kohm degeneration left it 1.4 V of source voltage, under its threshold.
- **Cause 1**: the pull-up on EAO could not source the OTA's 5 uA at low VIN.
  **Fix**: RCL 160 kohm (one res_high_po_0p35, l=160) and MCL w=8 l=1: at VIN 3.0 V, ss_cold the
  clamp now holds 102 mA with VOUT at 0 V and 119 mA at 1.5 V (input current, final cells).
- **Cause 2**: with VOUT low the replica's drain cannot follow (its cascode needs DR above ISNS),
  so the replica works at a VSD of VIN - 1.3 V while the pass device has VIN - VOUT; at L = 0.5 um
  the pass device then carries 1.25 to 1.6 times what the replica reads (152 mA at VIN 5.5 V,
  VOUT 0 V, ss_cold, after fix 1). **Fix**: a foldback pair (VOUT against NB) that, below VOUT of
  about 1.1 V, steers 1 uA into L: 92 to 106 mA with VOUT at 0 V, 114 to 122 mA at 1.5 V, over
  VIN 3.0 to 5.5 V and the corners.
- **Copy**: 4 series units against a 5-unit diode (the sizing equation now carries the stack's
  measured gain, 93/80): the limit with VOUT at 3.0 V is 112 to 115 mA over the corners; 122 mA is
  the largest current over VIN 3.0 to 5.5 V and VOUT 0, 1.5, 3.0 V (signoff sim ... ilimit, all
  corners, 60 points; 127 mA with the final lag bound).
- **Loop**: the stronger MCL (about 5 uS against 2 uS) with CL = 10 pF crossed at 2.6 MHz with
  35 deg (scratch limitloop, tt). CL = 5 pF in series with 30 kohm (zero near 1 MHz): 68.2 to
  82.4 deg (signoff sim ... limitloop, all corners, both ESR). A smaller CL (3.5 pF, 43 kohm)
  kept 57 deg but made leaving dropout and the inrush worse.

- **Short through 0.1 ohm** (scratch, switched at 200 us, VIN 3.0 and 5.5 V, five corners): the
  input current settles at 96 to 111 mA (118 to 193 mA before); the clamp takes about 1 us to act,
  and the input current peaks at 0.2 to 0.9 A in that time.
- **VIN steps 4.4 to 5.5 V and back in 1 us** in regulation (scratch, 0 and 50 mA, tt, ss_cold,
  ff_hot): VOUT within 3.278 to 3.339 V, FAULT high: the lag of L with CL to GND stays under
  MCL's threshold at that rate.

## Replica ratio at the process corners
- **What**: at 1 mA in regulation the replica read -4.0% (ss_cold) and +2.8% (ff_hot) (scratch,
  device currents of MP and MR at equal VSD and VSG); -1% and +0.7% at 50 mA.
- **Cause**: the kit scales each device's corner threshold shift with its instance's total width
  and area (delvto terms in 7/w and 56/(w*l)): the w=6 replica shifts 4% more than a w=6000
  instance, about 2 mV, which at 1 uA per finger (weak inversion) is 4 to 6%.
- **Fix**: the pass device written as the replica's finger with m=1000 (and mult=1000, so its
  mismatch draw has the whole device's area). Ratio error now under 0.05% at 1 mA, every corner.
  Magic extracts a multi-finger device finger by finger, so this is also how the drawn device
  will simulate.

## Hold amplifier in dropout
- **What**: in deep dropout DR sat 5 to 18 mV under VOUT (scratch, op at VIN 3.0 V), so at 1 and
  10 mA with 2 to 30 mV across the pass device the sensed current read 20 to 590% high.
- **Cause**: the pair's drains: HX sits one mirror VSG (1.3 V, w=2 l=4 at 0.5 uA) under VIN and
  the tail one pair VGS under VOUT, so with VIN near VOUT the input device is in triode.
- **Fix**: pair and load w=32 l=6 nf=4 (weak inversion, load VSG under the pair's VGS); offset
  sigma 1.22 mV (30 seeds at tt, 10 mA, mismatch on; scratch mc.py); load HD 1.5% wider than HC
  to centre the systematic offset in dropout. With VIN - VOUT of 42 to 64 mV, ISNS is within
  -1.1% to +1.2% of ILOAD/1000 at 1, 10 and 50 mA (tt, ss_hot, ff_hot; scratch sdrop.sp); in
  regulation within 0.5%. Hold loop margin 62.5 to 78.6 deg (signoff sim ... sensehold).

## EAO wire load cost the main loop 13 deg
- **What**: with 0.1 pF on EAO the loop margin at 50 mA, ss_cold, 10 mohm fell from 57.2 to
  44.3 deg (signoff sim ... loop --corner ss_cold --at iload=0.05 --at esr=0.01).
- **Cause**: EAO's pole (RA against EAO's capacitance) halved.
- **Fix**: RA 2.5 units (0.73 Mohm) and CM 8.4 pF (w=l=64.8), which keeps the zero near the old
  place: 52.6 deg there; the lowest margin over the 50 points is 51.4 deg (ss_cold, 0.1 mA).
  RA of 2 units gave 59.6 deg at 50 mA but 47.3 deg at 0.1 mA.

## Leaving dropout (VIN 3.0 V, then 5.5 V in 1 us)
- **What**: VOUT peaked at 3.485 V (+5.6%, ff_cold, 0 mA) with the clamp of the first fix.
- **Cause**: in dropout EAO and GATE sit at their floor; on the step the pass device conducts
  400 to 650 mA, and M5's 20 uA slews GATE up at about 2 V/us, so the pass device stays on for
  about 1.5 us after VOUT passes 3.3 V.
- **Fix**: M7, an NMOS follower from VIN driven by EAO, pulls GATE up as soon as EAO rises; off in
  regulation (VGS near -1 V). With the final current limit: 1.99 to 2.82% at 0 mA and 2.25 to
  3.18% at 1 mA from FAULT's release (signoff sim ... recovery, all corners); see the next entry
  for the 1 and 50 mA misses.
- **Tried**: an EAO floor referenced to PB (an NMOS follower, w=1 l=16) that caps the pass
  device's VSG near 2 V while VIN climbs: it cut the overshoot but cost dropout (142.6 mV at
  ss_hot, 50 mA, against 134.7 mV; 216.8 mV with w=2 l=2) and held the 50 mA case low. Removed.

## Start-up inrush against leaving dropout at 50 mA
- **What**: with CL to VIN the peak input current on the 10 us ramp was 225 to 289 mA (signoff
  sim ... startup); with CL to GND, 118 to 142 mA, but leaving dropout then fails at 1 and 50 mA
  (3.04 to 3.90%).
- **Cause**: CL to VIN makes L follow VIN, so on a rising VIN the copy must pull L down against
  CL's displacement current and the clamp engages late; CL to GND lets L lag VIN, so the clamp
  engages on the ramp, but on the 2.5 V/us step it also throttles the pass device after the surge.
  The recovery failures are all VOUT under 97% at FAULT's release: the undervoltage comparator
  releases at its rising trip, 3.144 V at tt (95.3%), and FAULT crosses 1.65 V about 0.7 us later
  (100 kohm, 10 pF); with the limit at 115 mA and 50 mA of load VOUT climbs 65 mV/us, so it is at
  3.19 V then. With the undervoltage comparator's hysteresis stack shortened from 7 to 2 units
  (scratch only, not in the branch: rising trip 97.5 to 99.8% over the corners) all 15 recovery
  points meet 3% (at most 2.25%).
- **Kept**: CL to GND with the lag bound (two PMOS diodes w=8 l=2 from VIN to L). Final figures
  (signoff sim ... recovery and startup, all corners): inrush 120 to 142 mA; recovery met at 11
  of 15 points, missed at 1 mA ss_hot (3.15%), ss_cold (3.03%) and at 50 mA ff_hot (3.23%),
  ff_cold (3.20%), every miss VOUT under 97% at FAULT's release (peaks at most 3.375 V). With
  w=2 l=2 diodes the worst miss was 3.90% (ss_cold, 50 mA).
- **Tried**: a 10 to 20 pF capacitor from VIN into the foldback pair's tail (the ramp's current
  reaches L only while VOUT is under 1.1 V): recovery failed only at 50 mA, ff_cold (3.20%), but
  the inrush on the 100 us ramp rose to 160 mA. A reference 15% higher (PREF w=4.6): recovery met
  at 14 of 15 points, inrush 141 to 187 mA.
- **Then**: the four misses were closed by FAULT's release delay ("FAULT released with VOUT under
  97% on leaving dropout", above); the current limit and CL were kept as they are here.

## Start-up figure near 3%
- The start-up row's error runs from VOUT's first entry into the band, so its first sample inside
  the band is itself up to 3% off: the figure reads near 3% whenever VOUT enters slowly (2.93% at
  tt, 50 mA, 100 us) although VOUT then stays well inside. The post takes the first sample inside
  the band, never an interpolated crossing, so the figure cannot exceed 3% by rounding.

## tools/junctions.py doubles the line break after an inline comment
- A device line with a ` $ ` comment keeps its line break inside the comment and gets a second one,
  so every run adds a blank line after such devices. Fix: the script takes the line break off
  before it splits the comment from the device.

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

## signoff: a row's values leave its values file when any of its runs failed
- **What**: in the crossings run at ff_highrc_cold, vl_ratio, hysteresis and fault_delay had no
  figure at 10 mA, and spec/values.csv then held none of their figures at 1 and 50 mA either,
  though those runs printed them.
- **Fix**: tools/crossings.py reads such figures from the run's line in the sim log (5 digits)
  and marks them * in doc/crossings.md.

## Model: how the bench takes its parameters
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

## Model: operating point not found (NaN)
- **What**: the flag deck on the model stopped at its first `op` ("timestep too small" in the
  transient op) once the error amplifier's gain was lowered. Run: a by-hand deck of the model on
  the flag's VIN profile (build/model/t1.sp).
- **Cause**: the smooth current limit raised I/ilim to the real power 8: a negative I (VOUT over
  the drive during Newton's first steps) gave NaN.
- **Fix**: (I/ilim)^2 raised to the fourth, and then the limit on the sourcing part only (next
  entry).

## Model: operating point only by source stepping
- **What**: the model's `op` failed direct Newton, dynamic and true gmin stepping and was found by
  source stepping (`op` of the model alone at VIN 5 V, 50 mA, defaults).
- **Cause**: with the pass in its current limit, VOUT's only DC conductance is the divider's, so
  Newton's first step throws VOUT tens of kV off, then as far the other way: a two-sided limit
  saturates both ways. Any saturating shape (tanh, x/sqrt(1 + x^2)) did the same; a parallel
  conductance of 10 mS did not help.
- **Fix**: the limit acts on the sourcing part of the current only, as the regulator's clamp
  does; the reverse current flows through Rpass as through the PMOS in triode. Direct Newton
  converges.

## Model: timestep too small at ff_cold and ss_cold
- **What**: `signoff sim signoff/mobilerailguard.toml model --corner ff_cold` (and ss_cold) stopped
  in the model's flag run: "timestep too small ... trouble with node n.xdut.n1#implicit_equation_0".
- **Cause**: FAULT's release lag was written I = 1e-6*tau*ddt(V(rel)) with tau switching with the
  state, so OpenVAF made ddt's argument an implicit equation, which stalled where tau switched.
- **Fix**: a fixed capacitance and a conductance of 1e-6/tau; both corners then ran.

## Model: VH 2 mV low at 50 mA, 2 mV high at 0.1 mA
- **What**: the model's VH at 27 C was 230.1 mV at 50 mA against 232.1 expected (I*(R0 + R1) + vos
  + hysteresis), and 42.1 against 39.9 at 0.1 mA (tools/threshold_curve.py points).
- **Cause, low**: MP3's share followed (1 - DO) linearly, and the latch's state saturates at about
  0.98, not 1, so MP3 still shunted R0 in dropout. Fix: MP3's conductance follows tanh(10*s),
  its gate swinging rail to rail: off to 1e-8 of on.
- **Cause, high**: the loop's state wound up in dropout and, on the flag's 1 V/ms rise, held VOUT
  above 3.3 V for 0.2 ms, so run 1 placed its slow VH window 70 mV too high and runs 2 and 3 read
  VH while VOUT was still settling. Fix: anti-windup, a conductance that holds the drive within
  10 mV of VIN in dropout.

## Model: trip deck transient short of its stop time
- **What**: ss_hot stopped in the detector's trip run: "transient ends at 0.00199458 s, short of its
  stop time 0.00199458 s" (`signoff sim ... model --corner ss_hot`).
- **Cause**: the deck passed its stop time to `tran` through `$&`, which prints 6 digits, and wrote
  the full value to its meta file.
- **Fix**: the meta file's stop time is 10 us before the run's end.

## Model: dropout 88 mV on the model, transistors 108 mV at tt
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

## Model: threshold curve
- `make threshold-curve` runs the flag bench's own deck (benches/flag.sp: 1 V/ms between 40 mV
  windows at 50 and 12.5 V/s, extrapolated to zero rate by measure.flag) on the model at its
  typical-corner defaults, VIN 5.0 V, ESR 50 mohm. The model's comparator has no rate lag, so the
  extrapolation changes its readings by microvolts only. 100 points in about 10 s at 3 ngspice at
  once; two runs gave the same CSV byte for byte.

## Error budget: load parameter overridden by the deck's own
- **What**: a first hand-made run of benches/budget.sp (build/eb-try, tt, `.param iload=0.05`
  written after the kit header) read VL at 53 mV and a dropout of 20 mV: the 10 mA figures.
- **Cause**: the deck's own `.param esr=0.05 iload=0.01` comes later, and the last definition wins.
- **Fix**: the budget runs through `signoff sim`, which repeats the run's parameters at the deck's
  end; a hand-made run must put them after the deck's lines too.

## Error budget: detector from its schematic reads VL 1.3% low
- **What**: at tt, 50 mA, the bench read VL 191.05 mV with the detector's schematic and 193.50 mV
  with its extraction (build/eb-try and build/eb-x, plain ngspice, same deck); the sign-off's flag
  row reads 193.62 mV (extraction, zero-rate).
- **Fix**: the budget simulates the extraction, through `signoff sim` with the configuration's
  layout key, as the flag rows do. At the five corners its ratios then sit 0.02% to 0.13% under the
  last sign-off's vl_ratio (the bench reads at 12.5 V/s, the flag post extrapolates to zero rate).

## Error budget: signoff sim on every core
- **What**: `signoff sim signoff/mobilerailguard.toml budget --corner tt --samples 30` (60 runs)
  took 60 s of real time and 350 s of processor time: about six ngspice at once, over the three
  allowed.
- **Fix**: the generator passes `-j 3`; a whole `make error-budget` then takes 2 min 8 s to
  2 min 16 s with 345 to 375 s of processor time.

## Error budget: comparator offset over mismatch above its budget
- **What**: at tt, 50 mA, the comparator's input at its trip (Vos = VL - Istring*R1) spreads by
  1.16 mV sigma over 30 samples on the extraction (`make error-budget`), 1.05 mV on the schematic
  (`signoff sim ... budget --corner tt --samples 30 --schematic --at iload=0.05 -j 3`): 3.5 and
  3.2 mV at 3 sigma, against the 3 mV budgeted for it and the 2.55 mV that the block bench gave with 60
  seeds. Thirty samples know sigma to about +-13%, so this is a flag for a longer run, not a miss;
  the ratio's own limits keep 36% of room (doc/error-budget.md).

## Error budget: the terms against the sign-off's samples
- Samples k = 1 to 30 of the budget bench are the same dies as the sign-off's vl_ratio_mismatch
  samples (signoff's seed k, the same devices in the same order): at 50 mA sample 1 reads 1.82508
  against 1.82567, sample 7 1.85568 against 1.85642, sample 12 1.71611 against 1.71672.
- The samples' whole ratio spreads 10.18% (10 mA) and 6.23% (50 mA) at 3 sigma of the nominal
  ratio; the last sign-off's vl_ratio_mismatch rows spread 10.20% and 6.25% (3 sigma over their
  mean). Terms 2 to 4 with the dropout's own mismatch give 10.85% and 6.82% by root-sum-square: a
  little more than the whole, since the terms are not quite independent on 30 dies.

## Application benches: faulthold and reverse gave no figures at first
- **What**: `signoff sim signoff/mobilerailguard.toml faulthold --corner tt` printed only "layout of
  dropout_detector: there is no file build/layout/dropout_detector.gds" and left an empty run folder.
- **Cause**: a fresh worktree has no drawn detector; the regulator's benches simulate its extraction.
- **Fix**: `make layout` first; `make datasheet` depends on the layout as `make sim` does.
- Two `signoff sim` commands of one bench at once share one run folder, and the second wiped the
  first's point. Give one bench's points to one command (`--at iload=0.05,0.001`). Two parameters
  take two `--at` options: `--at iload=0.05,esr=0.01` reads as a list of loads.

## Application benches: FAULT held low as VIN falls to 0 V (faulthold bench)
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

## Application benches: the reverse path (reverse bench)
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

## Style pass: what moved out of the cells and decks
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

## Tests: a case file that git ignores
- **What**: `make test` failed in test_faulthold_garbled_raw_fails: tests/cases/appnotes/
  garbled_faulthold.raw was missing from the project, though the test passed where it was written.
- **Cause**: .gitignore ignores `*.raw` (no waveforms are committed), so the case was never added.
- **Fix**: the test writes its garbled file itself, cutting a synthetic raw file's binary part.

## Characterisation folder cut short
- **What**: `make results` found no characterisation run once faulthold and reverse joined the
  bench list: `signoff sim` names its folder after the benches and cuts a long name
  (`...sensehold+limitloop+f`).
- **Fix**: `make characterise` gives `signoff sim` its folder, `--out build/characterise`.

## FAULT released twice for one VIN dip
- **What**: VIN from 5.0 to 3.35 V in 1 us at 10 mA: two FAULT low intervals at tt and ss_cold
  (`signoff sim signoff/mobilerailguard.toml dip --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at
  iload=0.01,0.05 --at vdip=3.2,3.35`, schematic, 2026-12-24). DO cleared for 5.06 us (tt) and
  4.03 us (ss_cold) while VOUT sagged, then set again when the loop had pulled VOUT back.
- **Cause**: fault_output released FAULT 2.5 us after DO cleared, shorter than the loop's recovery.
- **Fix**: RD of eight units (2.34 Mohm) against CD of 7 pF: FAULT released 8.1 to 15.8 us after
  the dip's end over the corners; one low interval at every corner and point, VOUT within 0.74% of
  3.3 V after the release (same command). Cost on the flag bench: the longer release reads VH late
  by d*r on each slow ramp; the square-root extrapolation turns that into a hysteresis 0.13 to
  0.22 mV lower (ff_cold 1 mA 5.49 mV, tt 1 mA 6.63 mV: `signoff sim ... flag --corner ff_cold,tt
  --at iload=0.001,0.05`, detector extracted), and the hysteresis at the two rates now differs by
  0.43 to 0.56 mV (it was 0.04 to 0.23 mV), of which d*(r2 - r3) = 0.41 mV is the release's.
  The reading stays on the low, safe side; the bench is not changed.

## Coarse undervoltage trip: PB was not a port of uv_comparator
- **What**: the first run with the coarse trip (`signoff sim ... iq --corner tt`) read 38 uA of
  quiescent current and VOUT 3.334 V, with "singular matrix: check node xdut.xuv.pb" in its log.
- **Cause**: the quarter-unit PMOS took its gate from PB, which the cell's ports did not hold, so
  PB was a floating node inside the cell.
- **Fix**: uv_comparator gains the port PB (VIN GND UVS VREF NB PB UV); 61.5 uA at tt (same
  command). The trip then holds at every corner: row lost_reference 7.8 to 34.7 us at VREF 0 and
  0.9 V (`signoff sim ... lostref --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at vref_end=0,0.9`).

## The harness's board as an include of its own
- **What**: the model bench's own decks stopped with "Could not find include file
  benches/board.inc" once harness.inc included the board by the project-relative path.
- **Cause**: ngspice resolves an include relative to the file that holds it; signoff's inliner
  resolved it either way, so the sign-off benches ran.
- **Fix**: harness.inc includes `board.inc`, its own neighbour.

## Coarse undervoltage trip above the main trip at ss_cold
- **What**: with a w=1 l=2 PMOS load against the w=2 l=8 NMOS, the uv bench read its trip at
  97.54% of 3.3 V at ss_cold (95.15% at tt) against 94.22% before: the coarse trip, meant to sit
  under the main one, tripped first (`signoff sim ... uv --corner tt,ss_cold`, 2026-12-24). The
  startup bench at ss_cold, 50 mA, 10 us read a 187.9 mA input-current spike at 46.9 us, where
  VOUT passed 3.228 V, the coarse trip's release, against 139.2 mA without the coarse trip.
- **Cause**: the narrow PMOS carries 1.9 uA from PB, not the quarter of the unit's 5.5 uA that its
  width suggests (scratch operating points at tt, ss_cold and ff_hot), so the NMOS balanced it
  only some 80 mV above NB. Why the release drew a spike from VIN was not found; it went with it.
- **Fix**: both devices a quarter of their unit by length (PMOS w=4 l=8, 1.1 uA; NMOS w=2 l=8):
  a DC sweep of UVS puts the trip 27 mV under NB to 8 mV over it at VIN 4.4 V over the five
  corners, VOUT 2.62 V (ff_hot) to 3.03 V (ss_cold). uv_trip 94.21 to 94.31% (`signoff sim ...
  uv --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`); start-up at ss_cold, 50 mA, 10 us peaks at
  138.9 mA (`signoff sim ... startup --corner ss_cold --at iload=0.05 --at trise=1e-5`).

## Lost reference flagged after 75 us
- **What**: with the coarse undervoltage trip at its corrected sizes (UVS against NB), row
  lost_reference read 27.8 to 75.3 us over the corners, over its 50 us at ss_hot and ff_hot
  (`signoff sim ... lostref --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at vref_end=0,0.9`).
- **Cause**: with VREF gone the pass device turns off and VOUT falls only as the 10 mA load
  discharges 1 uF, about 10 V/ms: a trip at 2.62 V (ff_hot) is reached after 75 us. A VOUT-based
  trip must sit above 2.84 V to flag within 50 us and under the main trip (3.04 V at its lowest),
  a window of +-3.4%, while NB spreads +-6% over the corners.
- **Fix**: the check watches VREF itself: MCU's gate on VREF, at three times the unit's length,
  trips at VREF 0.95 to 1.13 V (DC sweeps at VIN 3.0 and 5.5 V, five corners): lost_reference 0.8
  to 8.2 us (same command). The first, 93 to 80% trip sizes of the previous entry are gone with it.

## FAULT delay over 2 us again at ff_hot, 10 mA (stretch row)
- **What**: fault_delay 2.071 us at ff_hot, 10 mA, with the repaired error amplifier and the 7 pF
  release capacitor (`signoff sim signoff/mobilerailguard.toml flag --corner ff_hot --at
  iload=0.01`, detector extracted); it was 1.888 us, and 2.011 us with the amplifier's repair alone.
- **Cause**: the NOR's pull-downs (w=1 l=1) now discharge 7 pF in place of 3 pF, from DO's slow edge
  (DO to FAULT took 142 to 216 ns in the dip runs); the amplifier's share was not taken apart.
- **Fix**: the NOR's pull-downs w=4 l=0.5: 1.945 us there (same command). The falling path only;
  the release still runs through RD.

## lost_bias at ss_hot: a run that did not start regulated
- **What**: `signoff sim ... lostbias --corner ss_hot` gave no figure: FAULT was low at t = 0, with
  OT set at 125 C and the sensor's core 5% over its current. A copy of the same deck with more
  nodes saved started with OT clear and FAULT high; a plain operating point of it fell back from
  gmin and source stepping to a transient one, with FAULT low and OT clear.
- **Cause**: the regulator holds several latches (the flag, the undervoltage comparator, OT, the
  release capacitor); ngspice's search for the operating point, which a change of the save list
  alone steers, lands in one of their states, not in the one a die powers up in. A power-up at
  125 C never set OT: startup at ss_hot and ff_hot releases FAULT once with no later edge
  (`signoff sim ... startup --corner ss_hot,ff_hot`).
  At ss and VIN 5 V the sensor's release then lay under 125 C (entry "OT at 125 C at ss and VIN
  5.5 V" below), so both of its states held there and the search could pick either.
- **Fix**: the dip, lostref and lostbias benches power the regulator up from 0 V (5 V in 10 us)
  and require it regulated from 50 us before the event; their posts count from there. The
  sensor's impact ionisation was repaired after (same entry). lost_bias
  6.7 to 8.7 us, lost_reference 0.66 to 4.9 us, dip one interval at every point (`signoff sim
  ... lostbias lostref dip --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`).

## error_amp: tail headroom and room for EAO towards VIN

The two repairs of design-notes part 1, "Error amplifier headroom". Every `signoff sim` below is
`signoff sim signoff/mobilerailguard.toml BENCH --samples 0 -j 3` with the options shown, run from
the worktree (dropout detector from its extraction). "op table" is a scratch operating point of
`ldo` (the loop bench's header, VREF 1.2 V, IBIAS 5 uA, ESR 10 mohm) with device probes.

### Failures met

#### Tail in triode at ss_cold (S4)
- **What**: at ss_cold, VIN 4.4 V, the tail (one NB unit, w=2 l=2) had 17 mV of VDS over VDSAT
  and carried 4.33 uA (op table: TAIL 0.216 V, VDSAT 0.20 V).
- **Cause**: TAIL is VREF less the pair's VGS with body effect, 0.21 V at ss_cold; an NB unit's
  VDSAT is 0.2 to 0.3 V. Widening the pair gains only about n*Vt*ln(ratio), 18 mV per doubling at
  -40 C.
- **Fix**: the tail is eight NMOS units gated from a local two-unit diode (VDSAT 0.08 V at
  ss_cold). Its current comes from NB: four NB units in series (about 1.05 uA, no VIN on a gate)
  into a PMOS mirror of three l=4 devices in series on each side.
- **Tried**: the local diode fed from PB (a quarter unit, w=1 l=2; then w=4 l=2 + w=4 l=6): the tail
  current rose with VIN by up to 8% at ss_cold, since PB itself moves with VIN; a two-device PMOS
  mirror (l=4 + l=4) gave -2.1% to +2.6% against tt; three devices give -2.7% to +1.0% (below).

#### Start-up inrush 153.7 mA with a 5.3 uA tail
- **What**: inrush 153.7 mA at ss_cold, 0 mA, 10 us ramp (limit 150; it was 139.9)
  (`signoff sim ... startup ilimit`); current_max 133.9 mA (was 126.7).
- **Cause**: the current limit's MCL must beat the OTA's whole sink. The old tail starved to 3.7 to
  4.3 uA at ss_cold; the nine-unit tail sank 5.3 uA at every EAO level, so the clamp engaged later.
  Seven units (4.1 uA) gave 129.6 mA.
- **Fix**: eight units, 4.7 uA at tt (the old tail gave 4.56 uA there): inrush 139.3 mA,
  current_max 125.1 mA.

#### Mirror in triode at ff_hot, 0 mA (S3)
- **What**: EAO 4.54 V at VIN 5.5 V; M3/M4 (w=1 l=8, VDSAT 0.8 to 1.2 V over the corners) left M4
  in triode (VSD - VDSAT -0.17 V), VOUT +1.36%, and the loop bench's guard refused ff_hot zero load.
- **Fix**: M3/M4 w=8 l=4 (W/L 2, VDSAT 0.19 to 0.28 V, ro 16 Mohm against 1.6 Mohm hot). M4 now
  has 0.68 V over VDSAT at ff_hot, 0 mA, and saturates with EAO 1.0 V under VIN at every corner.
  The mirror's VSG (1.1 to 1.4 V) is under the 2.1 V that the pass and follower need at mid load,
  so the OTA stands at -6.8 mV at 25 mA (tt, VIN 5.5 V, FB at vernier node 24: VOUT 3.2813 V);
  the divider's FB moved to vernier node 22 (sizing/equations.py: VOUT_25MA_AT_TAP24 updated;
  VOUT 3.2976 V there after the move).
- **Not changed**: M5 (the follower's source) is still 0.08 V into triode at ff_hot, 0 mA, where
  GATE must sit 0.29 V under VIN; GATE follows EAO regardless, and the loop margin there is 89 deg.

#### Dropout figure moves by about 1 mV between runs of the same netlist
- The dropout post reads VOUT's regulated value from the transient's start, which stays on the
  operating point that ngspice's gmin stepping found; the same deck with a different save list
  settled 2.4 to 2.7 mV apart in VOUT (ss_hot, 50 mA), within the default reltol. GATE's level is
  the steadier measure: at the dropout point 1.286 V against 1.289 V before, its lowest level
  1.151 V against 1.155 V at ss_hot; 1.378 V against 1.383 V at ss_cold (scratch copy of the
  dropout run with GATE saved). The repair costs no gate drive.

### Final figures

Operating points (op table), tail XMT:

| point | TAIL V | VDS - VDSAT | tail uA | against tt |
|---|---|---|---|---|
| tt, VIN 5.0, 0 mA | 0.295 | 0.199 | 4.682 | |
| ss_cold, VIN 3.35, 0 mA | 0.212 | 0.135 | 4.556 | -2.7% |
| ss_cold, VIN 4.4, 0 / 50 mA | 0.213 / 0.211 | 0.135 / 0.133 | 4.598 / 4.596 | -1.8% |
| ss_cold, VIN 5.0, 0 mA | 0.213 | 0.134 | 4.642 | -0.9% |
| ss_cold, VIN 5.5, 0 / 50 mA | 0.212 / 0.211 | 0.133 / 0.132 | 4.727 / 4.725 | +1.0% |
| ss_cold, VIN 3.31, 50 mA (dropout point) | 0.187 | 0.110 | 4.513 | -3.6% |
| ss_cold, VIN 3.0, 0 mA (dropout) | 0.136 | 0.058 | 4.337 | -7.4% |
| ss_cold, VIN 3.0, 50 mA (dropout) | 0.099 | 0.021 | 4.056 | -13% |

In dropout FB falls, M2 runs in triode and EAO's floor is TAIL itself; holding the tail's headroom
there would lift GATE's floor and cost dropout, so the 0.1 V target is met in regulation only.

Mirror M4, VSD - VDSAT: 0.68 V at ff_hot, VIN 5.5 V, 0 mA (EAO 4.540 V, VOUT 3.3241 V); 1.53 V
at ff_cold, 1.33 V at tt.

Rows (`signoff sim signoff/mobilerailguard.toml loop iq dropout ilimit regulation startup recovery
limitloop sensehold --samples 0 -j 3`, all corners):

| row | limit | worst (where) | before |
|---|---|---|---|
| phase_margin | >= 45 deg | 53.19 (ss_cold, 10 mohm, 0.1 mA) | 51.40 |
| phase_margin_zero_load | >= 45 deg | 84.62 (ss_cold, 10 mohm); all 10 runs measured | none at ff_hot (guard: VOUT 3.344 V) |
| regulation | <= 3% | 1.484 (ff_hot, 10 mohm, VIN 4.4) | 1.472 |
| no_fault | 0 | 0 | 0 |
| dropout | <= 300 (200) mV | 135.92 (ss_hot) | 134.74 |
| quiescent | <= 80 uA | 61.31 (tt) | 59.53 |
| current_limit | >= 50 mA | 112.13 (ss_hot) | 112.64 |
| current_max | <= 150 mA | 125.06 (ss_hot, VIN 5.5, 1.5 V) | 126.71 |
| limit_margin | >= 45 deg | 67.38 (ff_cold, 100 mohm) | 66.45 |
| sense_margin | >= 45 deg | 62.44 (ff_cold, 0.1 mA) | 62.39 |
| startup | <= 3% | 2.920 (ff_hot, 50 mA, 10 us) | 2.894 |
| startup_fault | 0 | 0 | 0 |
| inrush | <= 150 mA | 139.26 (ss_cold, 50 mA, 100 us) | 139.92 |
| recovery | <= 3% | 1.767 (ff_hot, 0 mA) | 2.253 |
| recovery_fault | 0 | 0 | 0 |

Flag (`signoff sim signoff/mobilerailguard.toml flag --corner tt,ss_hot,ff_cold,ss_cold,ff_hot
--samples 0 --at iload=0.001,0.01,0.05 -j 3`): vl_ratio at 10 and 50 mA 1.583 (ff_hot, 50 mA) to
3.147 (was 1.602 worst); hysteresis 5.641 mV (ff_cold, 1 mA; was 5.625); vl_50ma 230.9 mV
(ss_hot). fault_delay (stretch) 2.011 us at ff_hot, 10 mA (was 1.888 us): a stretch row missed.

Mismatch (`signoff sim signoff/mobilerailguard.toml regulation --corner tt --samples 30 -j 3`):
regulation_mismatch 1.824% (tt, 10 mohm, VIN 4.4 V, sample 2; was 1.481%), met. The wider mirror's
gm (about 20 uS against the pair's 70 uS) now brings its own mismatch into the input offset,
where the old mirror's (4 uS) did not.

### Open after the repair
- Tail current against tt: -2.7% at ss_cold, VIN 3.35 V (the target is 2%); within 2% from about
  VIN 4 V up. The rest is the PMOS copy's and the NB stack's rise with VIN (about 1.5%/V).
- Tail headroom in dropout (VIN 3.0 V at ss_cold): 0.058 V at 0 mA, 0.021 V at 50 mA, as explained
  under the table.
- fault_delay, a stretch row, 2.011 us at ff_hot, 10 mA: see "FAULT delay over 2 us again at
  ff_hot, 10 mA" (1.945 us after the NOR's pull-downs were widened).
- The other benches ran in the whole sign-off after the merge (README, results table).

## ot_sensor: the first cut
Schematic; `S` stands for `signoff sim signoff/mobilerailguard.toml`, every run with `--samples 0`
unless said, 2026-12-24. The cell is the plan's (design notes, part 1): MA one unit w=40 l=4, MB
eight units, bodies at GND; RP 5 and RT 23 units of res_high_po_0p35 l=20 (the review's 26/5
became 23/5 because NC's quarter copy also flows in RT: VP = 2.25*I*RT), RTH one unit (4.3% of
RT) shorted by MNH while OT = 0; a wide-swing cascoded PMOS mirror of three l=4 segments a device;
MB's drain cascoded by MBC; comparator with its tail from the core; a NOR of the comparator and
the bias check, and an inverter to OT.
- **Stack segments named after their cascode**: ngspice stopped with "device already exists" for
  XMP1C. Cause: segments XMP1a..c, and ngspice names are case-blind. Fix: segments XMP1_1..3.
- **Bisection read every run as set**: `let up = a > b` in the control block. Cause: `>` is
  output redirection in ngspice commands. Fix: `gt`. A string test (`if $run eq iq`) did not
  work either, so the last three runs are a numeric loop.
- **The trip read the release**: with `.ic v(xdut.out)=0` the first cut gave trip 148.2 C and
  release 142.5 C at tt (6 C of hysteresis against about 18 C expected). Cause: OUT held at 0 V,
  under the pair's tail node, drives MC2 backwards during the operating point; the tail is pulled
  to 0.1 V, MC1 and the load conduct hard, and the first microseconds of the transient set OT,
  which the hysteresis then holds at any temperature above the release. A DC sweep of VREF at
  145 C showed the comparator itself sound (trip at VP = VREF - 6 mV). Fix: OUT starts at 0.6 V,
  its own low level, above the tail (0.1 to 0.5 V).
- **Trip 173.5 C** with RT = 21 units (scratch run of the bench at tt). Fix: RT = 23: 156.4 C.
- **Current 4.4 uA** at 27 C with half-current copies for NC, NL and PC and a core-sized tail.
  Fix: quarter copies and a half-current tail: 3.25 uA.
- **VP steepens above 160 C**: 2.5 mV/K to 150 C, 3.8 mV/K from 150 to 170 C (tt, op); MB's
  current and its cascode's differ by 23 nA at 170 C (read as the large devices' leakage, not
  taken apart). It
  lies in every corner's bisection; it narrows the hysteresis near 170 C.
- **The 125 C and hot runs' current is noisy** (1 to 7 uA between steps at 0.05 us, nV on the kit's
  internal body nodes); iq_ua is the mean over the run's second half, at 27 C, where it is clean.
- **One otsense run stalled** under `S otsense --corner tt` (over 10 minutes in the 190 C run);
  the same run.sp run alone with ngspice took 27 s, and every later run finished. Not reproduced.

## OT at 125 C at ss and VIN 5.5 V
- **What**: the otsense bench at VIN 3.0, 4.4 and 5.5 V put the rising trip at 160.3, 149.0 and
  125.1 C at ss (`S otsense --corner ss_hot --at vdd=3.0,4.4,5.5`): at the highest VIN the sensor
  tripped at 125 C, where it must stay clear. At tt the trip moved 156.1 to 160.3 C.
- **Cause**: impact ionisation in MP2C, the PMOS cascode above MA's diode, which takes the whole
  supply less a VSG and the core's gate (2.5 V of VSD at VIN 5.5 V) while its twin MP1C above the
  PMOS diode takes a few hundred millivolts. At l=2 its substrate current, 78 nA at ss, 145 C,
  VIN 5.5 V (an operating point with the devices' isub printed), flowed into MA's diode on top of
  the 0.92 uA that the mirror gives both branches: MA ran 9% over MB and the core's current rose
  with VIN. The first hand runs missed it: without signoff's start-up file (`set ngbehavior=hsa`)
  the kit's model gives a different figure, so hand runs of these decks now use that file.
- **Fix**: the three PMOS cascodes l=4: trip 155.4 to 161.7 C over VIN 3.0 to 5.5 V at ss, 156.1
  to 162.4 C at ff (`S otsense --corner ss_hot,ff_hot --at vdd=3.0,5.5`), 156.4 to 156.8 C over the
  five corners.

## otsense: the hysteresis switch's node free at the start
- **What**: while chasing the trip at ss, VIN 5.5 V, a run started clear at 145 C set OT within
  0.2 us; the bench held OUT and OT by `.ic` but not X, the NOR's output that drives the hysteresis
  switch, so the operating point could leave RTH in the string under a clear OT.
- **Cause**: that run's trip was the impact ionisation above, not the start; but a run can begin
  with X in the other state and the post would not see it.
- **Fix**: X is held too, and the post refuses a run whose X does not start in the stated state
  (tests/test_otsense.py).

## otsense: FAULT's delay read inside one time step
- **What**: over 30 mismatch samples at tt, sample 12 gave no figure: "FAULT never falls after OT
  rises" (`S otsense --corner tt --samples 30`). ngspice had taken one 49 us step across the
  whole edge, and then, at 50 ns steps, OT and FAULT moved within one step: FAULT, which the NOR
  pulls at an NMOS threshold, crossed 1.65 V before OT reached VIN/2.
- **Fix**: steps of at most 50 ns, and the delay timed from OT leaving its rail (a tenth of VIN):
  30 samples 0.034 to 0.082 us, trip 149.8 to 164.5 C (sigma 3.94 C), OT clear at 125 C in all.

## ot_sensor: final figures
| figure | value | command |
|---|---|---|
| ot_trip, five corners | 156.43 to 156.78 C | `S otsense --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` |
| ot_hysteresis, five corners | 13.57 to 13.95 C | same |
| trip over VIN 3.0 to 5.5 V | 155.4 to 161.7 C (ss), 156.4 to 162.4 C (ff) | `S otsense --corner ss_hot,ff_hot --at vdd=3.0,5.5` |
| ot_clear_125, five corners and 30 samples | 0 | the two commands above and `S otsense --corner tt --samples 30` |
| trip over 30 samples, tt | 149.75 to 164.51 C, sigma 3.94 C | `S otsense --corner tt --samples 30` |
| ot_fault_delay | 0.013 to 0.018 us (corners), 0.034 to 0.082 us (samples) | the same commands |
| ot_current, tt | 3.29 uA | `S otsense --corner tt` |

Open: the trip's mismatch sigma (3.94 C) is over the plan's 2.7 C; three sigma (11.8 C) still
leaves the trip inside 140 to 170 C, and no row judges the trip over mismatch. The start-up of the
sensor alone at -40 C and VIN 3.0 V was not simulated apart: the start-up bench at ss_cold
releases FAULT once, which needs the sensor clear.

## Crossings: operating points and a stalled run (open)
- **What**: `make crossings` on the cells with the sensor and the fail-safe flag (2026-12-24,
  doc/crossings.md) met every row at ss_cold_5v5, but gave no figure for 20 points elsewhere,
  where the previous cells met all:
  - the loop bench at ff_hot_4v4 (0.001 to 50 mA) and ss_lowrc_hot (0.1 mA, and zero load):
    operating points with VOUT 3.79 to 4.24 V, or a loop gain under 1 at 0.01 Hz;
  - the regulation bench at ff_highrc_cold, VIN 5.5 V: VOUT 0.85 V at the start;
  - the otsense bench at ss_lowrc_hot: ngspice stopped advancing in its run at 167.5 C and the
    30-minute time-out ended it, and with it the model bench there.
  The stretch row fault_delay reads 2.141 us at ss_lowrc_hot, 10 mA (2.093 us before).
- **Cause**: not found in the runs behind this entry. Each is an operating point or a transient
  that ngspice did not settle, not a figure out of its limit; every one of these rows is met at
  the sign-off's five corners (`signoff run signoff/mobilerailguard.toml`, SIGNOFF PASS).
- **Next**: run those points from a power-up, as the dip and lost benches now do, to tell an
  unsettled search from a second state of the circuit; and find which device of the sensor stalls
  the run at 167.5 C (the kit's PMOS model stops near 168 C in some of its bins). Listed in
  signoff/pending.

## Flag bench: FAULT low at the start of run 4 over mismatch
- **What**: the first whole sign-off after the 11 us release (`signoff run
  signoff/mobilerailguard.toml`, 2026-12-24) gave no figure for 3 of the 90 flag runs over
  mismatch (tt, 50 mA, sample 13: "FAULT starts low" in run 4), and the planted fault
  replica_outputs_merged was not caught, since the model bench's own flag run at ss_hot stopped the
  same way.
- **Cause**: where ngspice finds the operating point only as a transient one, the release capacitor
  starts discharged, and FAULT stays low for its release delay (about 11 us, 3.5 us before); run 4
  held its start only 50 us and the post required FAULT high at t = 0.
- **Fix**: each run must be regulated, FAULT high, over a window before VIN moves (50 us; run 4's
  last 20 us of its 50 us hold), not at t = 0 (tests/test_measure.py). The next sign-off: 36 of 36
  rows, 3 of 3 faults, SIGNOFF PASS.

## ot_sensor: trip 5 C high at VIN 3.0 V, and its spread over mismatch
- **What**: `S otsense --corner tt --at vdd=3.0` put the rising trip at 161.7 C against 156.8 C
  at VIN 5.0 V (ss_hot 161.7 against 155.4 C, ff_hot 162.4 against 156.4 C at 5.5 V); 30 samples
  at tt and VIN 3.0 V (`--samples 30`) spanned 155.0 to 168.7 C, and the hysteresis fell to
  11.0 C.
- **Cause**: MP4C, the cascode of the quarter copy into NC's diode, had 0.149 V of VSD against a
  VDSAT of 0.318 V (op at tt, VIN 3.0 V, 150 C): NC stands about 1.3 V over VP (MBC's VGS with its
  body at GND, plus MB's VDS), so a cascoded copy needs VIN of 3.1 to 3.2 V near the trip. NC's
  share of RT's current fell and VP with it. The spread over mismatch was the PMOS mirror's (three
  segments w=5 l=4 a side, 60 um^2: sigma 4.1 C).
- **Attempts** (each `S otsense --corner tt,ss_hot,ff_hot --at vdd=3.0,5.5 --samples 0`):
  1. the quarter copy without its cascode (three segments w=1.25): trip 152.6 to 156.1 C, 2.8 C
     over VIN, since the short copy's current rises with its VSD;
  2. the quarter copy as twelve segments w=5 l=4 (L = 48): 0.35 C over VIN, but the trip at
     164.5 to 165.9 C (the narrow copy had carried more than a quarter);
  3. ten segments (0.3 of a branch): 157.1 to 158.5 C; with MCD w=1.4 (NC 50 mV lower, MB's VDS
     0.17 V and MBC's 0.09 to 0.13 V at 170 C, VIN 3.0 V, OT set) and nine segments: 154.0 to
     155.4 C, 1.4 C over VIN; 30 samples: sigma 4.13 C, mean + 3 sigma 168.9 C;
  4. the mirror pair in six segments w=10 l=4 (W/L unchanged, four times the area, each segment its
     own draw): sigma 1.88 C; the trip moved to 152 C, and the copy's width 4.7 (not 5) put it back.
- **Fix and figures**: attempt 4. `S otsense --corner C --at vdd=3.0,5.5 --samples 0`: trip 155.0
  to 155.7 C at tt, ss_hot and ff_hot, 0.7 C at most over VIN; hysteresis 13.7 to 14.6 C; `S
  otsense --corner tt --at vdd=3.0,5.5 --samples 30`: sigma 1.88 and 1.84 C, mean +- 3 sigma 149.95
  to 161.53 C, OT clear at 125 C in all 60; iq_ua 3.17 to 3.46 uA at tt. `S lostbias --corner
  ss_cold,tt,ff_hot`: 8.72, 7.71, 5.97 us, as before; `S iq --corner tt`: 65.83 uA.

## Wind-up after a zero-load power-up (loadstart)
`S` is `signoff sim signoff/mobilerailguard.toml`, schematic with the detector extracted,
2026-12-24; `S loadstart --corner C --at vdd=4.4,5.5 -j 2` runs both ESR limits.
- **What**: VIN from 0 V to the corner's VIN in 10 us at zero load, then 0 to 50 mA in 1 us 300 us
  later (new bench loadstart, rows loadstart and loadstart_fault): VOUT fell to 3.172 V at ss_hot
  (3.887%), 3.175 V at ff_hot (3.794%), 3.186 V at tt (3.445%), all at VIN 4.4 V and 10 mohm; 12
  of 20 points over 3%. FAULT stayed high. The same step from the operating point fell to 3.228 V
  (2.19%, ss_hot) and 3.222 V (2.37%, ff_hot).
- **Cause**: the power-up leaves VOUT 19 to 30 mV over its zero-load level, and the regulator only
  sources, so VOUT falls back through the divider alone (3.4 to 4.8 uA into 1 uF: 4 mV/ms). The
  OTA's DC gain (43 from VOUT) turns that into 0.7 to 1.1 V of EAO: EAO at M4's triode limit (4.05 V
  at ss_hot against 3.15 V settled), GATE at VIN. On the step EAO falls at about 0.45 V/us and the
  pass device conducts only when EAO is back near its settled level, 1 to 2 us late, while 50 mA
  drains 1 uF at 50 mV/us (copies of the signoff runs with EAO, GATE and MID saved, run with
  signoff's start-up file). A 50 to 0 mA
  release winds it up the same way (EAO 3.78 V and rising 200 us after it, ss_hot).
- **Fix**: a wind-up clamp and an overshoot sink, keyed on MZ, 100 pass fingers in pass_stage (a
  tenth of the pass current) whose drain X works against I_ref in error_amp (four l=4 NMOS in
  series on TB: 44 to 70 nA). X falls only when the pass device carries under I_T = 10 * I_ref
  (0.44 to 0.70 uA), under a fifth of the least zero-load current (3.40 uA, ss_hot). Then MK, a
  PMOS follower from X, holds EAO where the pass carries I_T, and MS1 switches a 150 uA sink (one
  PMOS unit copied 30 times by MSD and MSS) onto VOUT until the loop takes over. X is a new port of
  pass_stage and error_amp (error_amp also takes VOUT), wired in ldo, its three wrappers and the
  model bench's decks. The sink and the replica's placement came from the plan's review (a clamp
  alone left VOUT high: 2.71% at ff_hot on the review's runs).
- **Tried**: MS1 w=4 l=0.5: loadstart 2.513% at ff_hot, but X stands 4 to 28 mV under VIN in
  regulation and MS1 leaked 35 nA of sink at ff_hot, VIN 5.5 V, zero load (op, scratch with
  signoff's start-up file); w=2 l=1 leaks 1 nA there, for 2.578%.
- **Figures** (final cells): loadstart 1.092 to 2.578% over the five corners (worst ff_hot, VIN
  4.4 V, 10 mohm), loadstart_fault 0 (`S loadstart --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at
  vdd=4.4,5.5 --samples 0 -j 2`). Zero-load op at five corners and VIN 3.5, 4.4, 5.5 V: sink 0.1 to
  1 nA, MK under 1e-20 A, no "Transient op". Rows (each `S BENCH --corner C --samples 0 -j 2`):
  regulation 1.486% (ff_hot), no_fault 0; phase_margin 53.18 deg, zero load 84.62 deg (ss_cold);
  quiescent 65.85 uA (tt, was 65.79); startup 2.902% (ss_cold) and 2.999% (ff_hot), inrush
  140.74 mA (ss_cold); recovery 1.766% (ff_hot), no edge; current_limit 112.13 mA, current_max
  125.07 mA (ss_hot); dip one interval, 0.229%; sense_margin 62.44 deg, limit_margin 65.47 deg
  (ff_cold, was 67.41: MZ's gate adds a tenth of the pass device's to GATE); model_vl 0.162%;
  lost_reference 4.885 us, lost_bias 7.715 us (tt); dropout 135.92 mV (ss_hot).
- **Open**: both startup figures near 3% are the first sample inside the band (3.201 to 3.204 V;
  the post's rule, "Start-up figure near 3%" above): at those two points (ss_cold 50 mA, 100 us;
  ff_hot 0 mA, 10 us) VOUT stays within 2.07% and 1.53% after that sample. Over mismatch (`S loadstart --corner C --at vdd=4.4 --at esr=0.01 --samples
  30 -j 2`, not a row): tt 1.186 to 2.488%; ff_hot 2.020 to 3.324%, two samples over 3% (3.324%,
  3.060%), where the same step from the operating point gives 3.067% and 2.839%.

## A sagging reference left FAULT high with VOUT under 90%
- **What**: with VREF falling from 1.2 to 0.9 V at 0.15 V/ms (bench refsag, VIN at the corner's
  value, 10 mA resistive load), VOUT follows VREF and the undervoltage comparator, which compares
  UVS with the same VREF, never trips. At tt VOUT stood under 2.97 V (90%) with FAULT high for
  158.8 us; FAULT fell only at VOUT 2.922 V, VREF 1.064 V (`signoff sim
  signoff/mobilerailguard.toml refsag --corner tt,ff_cold`, then `--corner ss_hot,ss_cold,ff_hot`:
  0 us elsewhere, FAULT falling at VREF 1.082 V at ff_cold, and at the hot corners from the
  over-temperature sensor at 1.099 to 1.104 V).
- **Cause**: the reference check compared VREF with one VGS (MCU, w=2 l=6) against the bias diode's
  VGS: -0.8 mV/K and about +-25 mV of process, 30 to 85 mV apart. Alone (uv_comparator and the bias
  cell, VREF ramped at 0.1 V/ms, VIN 3.0, 4.4 and 5.5 V, scratch deck) it tripped at VREF 0.954 V
  (ff_hot, 3.0 V) to 1.136 V (ss_cold, 5.5 V), and with no hysteresis of its own UV toggled up to
  20 times on one slow crossing (tt, 3.0 V).
- **Fix**: the check compares VREF with a yardstick YS = VGS(MY) + I*RY: I a copy of one branch of
  the over-temperature sensor's PTAT core (new port IPT of ot_sensor, MP2's stack device for
  device), RY 13 units of the sensor's own resistor, MY an NMOS diode w=6 l=10 (CTAT, flat to 5 mV
  over -40 to 125 C at tt); a comparator (pair w=20 l=2 nf=2, tail a quarter NMOS unit) whose output
  pulls OUT low as before, and half a resistor unit switched by the check's own output for 8 to
  13 mV of hysteresis (scratch operating points at tt, ss_cold and ff_hot). The trip must lie over
  1.093 V (VOUT 2.97 V at VOUT/VREF 2.746 to 2.750, with the amplifier's offset) and its release
  under 1.2 V.
  A first cut took the CTAT term from the kit's vertical PNP (the bandgap sum scaled by a divider):
  +-10 mV over the corners, VIN and -40 to 125 C, but that device is not in the specification's
  list, and its copy of two branches left row ot_current little room; both were dropped. A PMOS's
  p+/nwell junction as the CTAT term was not used: the kit's MOS junction model has no process
  spread and reads 110 mV above the PNP at a similar area.
- **Figures** (`signoff sim signoff/mobilerailguard.toml BENCH --corner
  tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2`, schematic, detector extracted):
  refsag 0 us at all five corners, FAULT falling at VREF 1.1357 (ff_cold) to 1.1582 V (ss_cold),
  VOUT 3.120 to 3.183 V, released at VREF 1.1447 to 1.1696 V, one low interval each
  (refsag_release 1); lost_reference 0.551 to 2.846 us (`--at vref_end=0,0.9`); uv_trip 94.191 to
  94.337%; regulation 0.752 to 1.484%, fault_edges 0 at every point (`--at vdd=4.4,5.5 --at
  esr=0.01,0.1`, run without `--samples 0`: the nominal points); quiescent 66.44 uA at tt (65.79
  before); lost_bias 8.81 us at ss_cold.
  otsense (`--corner tt,ss_hot -j 1`): trip 156.78 C, hysteresis 13.95 and 13.57 C, OT clear at
  125 C, ot_current 4.037 uA at tt (3.287 before: the copy's 0.75 uA). 30 samples of the regulation
  bench at tt (`regulation --corner tt --samples 30 --at vdd=5.5 --at esr=0.01 -j 1`): fault_edges
  0 in all, VOUT error 0.871 to 1.750%. The planted fault reference_check_removed on a patched copy
  (`lostref --corner tt,ss_cold --at vref_end=0.9`): FAULT high, 300 us, row missed.
  The check alone (scratch, VIN 3.0 to 5.5 V): falling trip 1.129 to 1.162 V at the five corners;
  30 samples at tt, sigma 7.4 mV. With the sensor's mirror of six w=10 l=4 segments (the over-
  temperature repair; the copy then takes MP2's new lines): 1.127 to 1.158 V, sigma 4.0 mV.
- **otsense bench**: the sensor's new port IPT first went to a source holding it at 1.14 V; the
  run at tt, 161.9 C then stalled (no progress in 20 minutes, the same run with a resistor in place
  of the source: 0.4 s). IPT now goes to 1.5 Mohm, 1.14 V at 27 C as in the regulator.
- **Open**: the yardstick carries one VGS's process spread. At the five corners slow devices come
  with high resistors, whose lower core current lowers VGS, and the spread is +-15 mV; at the two
  crossings that pair them the other way it is +-47 mV: slow devices with low resistors release at
  up to 1.199 V, fast devices with high resistors trip at 1.095 to 1.102 V (scratch, today's
  sensor), at the window's edges before mismatch.

## Reference check on the merged sensor: its copy rebuilt from the new mirror's segment
- **What**: the reference check was designed on the sensor's former mirror (three w=5 l=4 segments
  a branch); its review (Q1) ran the PNP cut of the check on the repaired sensor (six w=10 l=4
  segments) and found its copy carrying 5.6 to 5.9% more per branch than a branch, since three
  narrow segments are no longer a scaled copy of six wide ones: the trip moved 26 to 38 mV up, and
  one of 30 samples at ff_hot held FAULT low at VREF 1.2 V.
- **Fix**: at the merge the copy (XMP6) is six w=10 l=4 segments under a w=5 l=4 cascode, MP2's
  lines, so it carries one branch at any VIN and corner.
- **Figures** (merged cells, `S refsag --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`):
  refsag 0 us at all five; FAULT falls at VREF 1.1398 (tt), 1.1464 (ss_hot), 1.1551 (ss_cold),
  1.1359 (ff_hot), 1.1327 V (ff_cold), VOUT 3.111 to 3.174 V there; released at VREF 1.1416 to
  1.1663 V; one low interval each. Over 30 samples at each of the five corners (`S refsag --corner
  tt,ff_cold,ss_cold,ss_hot,ff_hot --samples 30`, not a row): refsag 0 us and released in all 150;
  the fall spans 1.1276 V (ff_cold) to 1.1624 V (ss_cold), sigma 3.6 to 4.3 mV; the release
  1.1364 to 1.1863 V (ss_hot), sigma up to 9.8 mV (ff_hot). Against the window: 35 mV over 1.093 V
  at the lowest sample; the highest release 14 mV under 1.2 V. `S otsense iq --corner tt`: trip
  155.02 C, hysteresis 13.70 C, ot_current 4.07 uA (limit 5), quiescent 66.53 uA (limit 80).
  `S loadstart lostref --corner` (five): loadstart 1.09 to 2.58%, loadstart_fault 0,
  lost_reference 0.61 to 2.86 us. `S model --corner tt`: model_vl 0.160%.
- **Open**: the two crossings that pair slow devices with low resistors and fast devices with high
  resistors were not run on the merged cells (the entry above estimates them from scratch runs on
  the former sensor: at the window's edges before mismatch).

## Regulation bench: operating points from ngspice's fallback
- **What**: on the merged cells `S regulation --corner tt --samples 30` gave no_fault 1 at the
  nominal point tt, VIN 4.4 V (both ESR), and the new row no_fault_mismatch 1 in 16 of 120
  samples: FAULT low at t = 0.
- **Cause**: 18 of the 124 runs logged "Transient op started": gmin and source stepping failed and
  ngspice kept the end of a 10 us transient as the operating point; FAULT's release capacitor
  starts that snapshot discharged, so FAULT starts low. On one failing sample (tt, VIN 4.4 V,
  sample 16) the operating point converged with any one of MK, the check's MCO or MCH removed: no
  one block holds it, the regulator as a whole is hard for the DC search.
- **Tried** (the ldo's operating point, or `S regulation --corner tt --samples 30`, fallbacks
  counted in the run logs): `itl1=1000 itl2=500` in `[spice] options`: 4 of 124 (samples 13 and
  15 at VIN 4.4 V); `itl1=3000 itl2=1000`: 2 of 60 (sample 16); `gminsteps=100 srcsteps=100`: 58
  of 60, worse; `rshunt=1e12`: 6 of 124.
- **Fix**: the regulation bench powers the regulator up (VIN from 0 V in 10 us), as the dip and
  lost benches do, shifts its load profile by 600 us and counts every figure from 600 us on;
  FAULT low at that time is a low interval, so the planted fault fault_low_from_start still fails
  no_fault (`S regulation --corner tt` on a patched copy: fault_edges 1 at all four points). The
  DC limits stay raised (`itl1=1000 itl2=500`) for the other benches. Figures: regulation 1.1471%
  at tt, VIN 4.4 V, 10 mohm, as from the operating point; `S regulation --corner tt --samples 30`:
  regulation_mismatch 1.795%, no_fault_mismatch 0 in all 120, no fallback; `S regulation --corner
  tt,ss_hot,ss_cold,ff_hot,ff_cold`: 0.754 to 1.486%, no_fault 0, no fallback.

## Sign-off run: a stalled otsense sample and a sense-hold point from the fallback
- **What**: the first whole `signoff run signoff/mobilerailguard.toml` on the merged cells
  (2026-12-25, stopped after 58 minutes) had one otsense run (tt, VIN 5.5 V, sample 30)
  stalled for 25 minutes in its bisection's run at 167.5 C, and the sensehold bench at ss_hot,
  0.1 mA refused its operating point ("DR 4.4 V is not held at VOUT 3.308 V").
- **Cause**: the otsense run rejected step after step once OT had set (ngspice's step control on a
  tiny charge; the same temperature stalled a crossing before). The sensehold point was ngspice's
  transient fallback: gmin and source stepping failed, and in the 10 us snapshot the loop break
  (1e12 H) had carried no current.
- **Fix**: benches/otsense.sp sets `.option chgtol=1e-13` as a netlist line: the stalled run by
  hand ends in under a second, trip 155.72 C, release 141.92 C as with `rshunt=1e12` instead.
  benches/sensehold.sp sets `.option rshunt=1e12` (a 1e12 ohm shunt on every node): `S sensehold
  --corner` (five) converges at every point, sense_margin 62.44 deg at worst as before; with
  `itl1=3000 itl2=1000` alone ss_hot, 0.1 mA still fell back. The shunt in the configuration's
  `[spice] options` for every bench was tried first: `.ci/run` in a fresh clone then ended SIGNOFF
  FAIL, the flag bench at ss_hot, 1 mA having fallen back in 8 of its runs and placed its slow
  window off the threshold (row hysteresis not measured); without the shunt that point has no
  fallback and reads 8.01 mV (`S flag --corner ss_hot --at iload=0.001`). The configuration keeps
  `itl1=1000 itl2=500` only.

## Flag bench: 139 of the sign-off's 194 core-minutes
- **What**: `.ci/run` in a fresh clone took 194 core-minutes of CPU; the flag bench's 105 runs
  took about 80 s each. Each run crossed 40 mV windows in 20 uV steps at two slow rates, moved
  between them at 1 V/ms at the slow runs' time step, and ran its delay run in 20 ns steps from an
  operating point 0.1 V above VL, which ngspice found only as its transient fallback at tt, 50 mA.
- **A DC sweep, tried first**: `dc` over VIN at tt, 10 mA needs gmin stepping at nearly every point,
  even in 1 uV steps (3.3 s a point); with the sensor and the current limit replaced by ideal
  parts it converges in 0.07 s for 11 points. Both blocks hold nodes whose only DC path is a
  subthreshold device carrying leakage: current_limit's FD (its foldback pair off), error_amp's SD
  (the overshoot sink off), the detector's D (MOB off), uv_comparator's H1 to H6 (the hysteresis
  switch off). A gmin of 1e-10 moves them by up to 0.27 V and VOUT by 0.03 mV. A `.nodeset` of every
  node at its solution lets `op` converge in 6 iterations where it takes 9357 from scratch (2.5 s).
  A DC sweep gives no figure this bench can use, so the bench stays on transients.
- **Fix**: run 1 falls at 10 V/ms to VIN 3.9 V and only crosses the band at 1 V/ms; runs 2 and 3
  cross 20 mV windows (30 mV for VH, whose 1 V/ms reading lags by FAULT's release delay) in
  0.1 mV steps, moving at 2 V/ms between them (at 10 V/ms FAULT fell on entering a window 5.5 mV
  over VL, tt, 10 mA); run 4 falls at 10 V/ms from the operating point at VIN to 0.1 V above VL,
  holds 50 us and falls at 1 V/ms, in steps of 1 us except on a grid of breakpoints 20 ns apart
  through FAULT's fall (a pulse source; its figure is within 0.005 us of a run in 20 ns steps
  throughout). Every run starts from a power-up (VIN from 0 V in 10 us) and 600 us at VIN, as the
  regulation bench does: from the operating point, each run took about 2.5 s (9357 Newton
  iterations) to find it, and at the crossing ss_lowrc_hot, 1 mA every one of the four runs fell
  back to ngspice's transient snapshot, started with FAULT low and read VH outside its window. The
  deck reads VIN's level from its source and rounds its stop times to 10 us (a stop time printed
  to 6 digits ended short of the one in the meta file in 2 of 18 sample runs). One run now takes
  about 12 s at tt (`S flag --corner tt --at iload=0.001,0.01,0.05`, tools/bench_time.py), and no
  run at the five corners, the four crossings or 6 samples at tt logs the fallback. 600 us at VIN
  match the operating point: at 300 us VL read 0.18 mV low and fault_delay 0.20 us short (tt,
  10 mA), at 600 us both equal the start from the operating point within 0.001 mV and 0.001 us.
- **Delay grid placed from run 3**: in the first fresh-clone CI with this bench, FAULT fell 4 to
  8 us after run 1's VL point in most 10 mA runs (run 1 reads VL up to 8 mV high after its 10 V/ms
  fall), past the grid's end in 6 mismatch samples, where the step at the fall was 35 to 350 ns
  (sample 23 read 0.95 us). The grid is now placed from run 3's VL point (0.0125 V/ms, within
  0.1 mV of the static VL): 2 us before it to 6 us after, and the post refuses a fall outside it.
  A second CI then failed (SIGNOFF FAIL, vl_ratio_mismatch and hysteresis_mismatch not measured):
  in 4 of 30 samples at 10 mA FAULT fell up to 4.2 us before VIN - VOUT reached the static VL, in
  the 1 us steps before the grid. With a 200 ns grid over the 20 us before the fine one, sample 7
  reads 1.40 us after VL where it read 4.07 us before it; the same with 100 ns over 40 us. Every one
  of the 93 runs at tt (30 samples at each load) is now measured (`S flag --corner tt --at
  iload=0.001,0.01,0.05 --samples 30`), and so are the five corners and the four crossings.
- **CPU**: a third fresh-clone CI printed 103.9 core-minutes (user 101.2, sys 2.6; SIGNOFF PASS),
  where the second had printed 90.9 for the same benches but the flag's delay run: the same runs
  took 10 to 30% longer (regulation 16.0 minutes against 12.1), the machine's own speed. The flag
  bench then lost 22% of its time steps with its figures unchanged (`S flag --corner tt --at
  iload=0.001,0.01,0.05 --samples 30`: delays within 0.0005 us, VL and VH equal): the rise back to
  VIN after the VH window at 10 V/ms, where nothing is read, and run 4 in steps of 2 us outside
  its grids. A grid from 0.5 us before VL to 3.5 us after it was tried and missed FAULT's fall at
  ff_hot and three crossings.
- **CPU per bench, from the run**: `.ci/run` in a fresh clone at eb85f6e, empty HOME: exit 0,
  both sign-offs SIGNOFF PASS, 233 tests, 12m53s on 8 cores, and CPU user 86.84 + sys 2.29 = 89.1
  core-minutes. Its print of tools/bench_time.py (minutes of one-thread runs, summed per bench):
  flag 21.0 (105 runs), otsense 16.7 (105), regulation 13.6 (140), uv 5.3 (65), loop 4.6 (60),
  model 2.4 (5), ilimit 1.7 (95), dip 1.6, faulthold 1.6, sensehold 1.0, limitloop 0.8, recovery
  0.8, loadstart 0.8, startup 0.7, lostref 0.4, refsag 0.3, lostbias 0.2, dropout 0.1, iq 0.1;
  73.7 in all. The rest of the 89.1 is the planted faults' runs, the detector's own sign-off
  and the tests. The same work has taken 10 to 30% longer on a slower day of this machine.
- **Reproducibility**: adding that second pulse source, which changes nothing in runs 1 to 3 but
  the circuit's equations, moved VL at tt, 10 mA from 65.350 to 65.179 mV and fault_delay from
  1.635 to 1.439 us; starting the power-up's hold at 300 us instead of 600 us moved them about as
  much. The flag's figures at tt reproduce to about 0.2 mV and 0.2 us under such changes; the nodes
  held only by leakage (above) are the suspects, not yet tested.
- **Figures at tt against the previous bench** (`S flag --corner tt --at iload=0.001,0.01,0.05`,
  1 / 10 / 50 mA): VL 36.121 / 65.179 / 193.646 mV (+0.035 / -0.102 / +0.076), VH 42.733 / 77.689
  / 231.669 mV (-0.027 / -0.015 / +0.123), dropout unchanged; fault_delay 1.242 / 1.439 / 1.379 us
  against 1.198 / 1.555 / 1.303 (+0.044 / -0.116 / +0.076): two of the delays are outside the
  0.05 us wanted (signoff/pending, flag_delay_shift).
- **fault_delay depends on how VIN came near VL**: the previous figure started from ngspice's
  transient fallback at VL + 0.1 V and a 50 us hold. From the operating point at VIN, three
  approaches were run at tt: a 1 V/ms fall all the way from 5 V gives 1.487 / 1.567 / 0.344 us; a
  10 V/ms fall, a 300 us hold and 1 V/ms gives 1.225 us at 1 mA, 1.413 us at 50 mA, and at 10 mA
  FAULT falls 4 us before VIN - VOUT reaches the static VL; the 50 us hold (kept) gave 1.225 /
  1.636 / 1.414 us from the operating point and gives the figures above from the power-up. The threshold moves by up to 1 mV with the path, which points to a state that settles
  over milliseconds; the leakage-held nodes above (the detector's D among them) are the suspects,
  not yet tested. The row judges the hold's figure, the longest of the three at 10 and 50 mA.

## Operating points from ngspice's fallback, and a stalled run bounded
- **What**: fresh-clone CI runs logged "Transient op started" (gmin and source stepping failed,
  and ngspice kept the end of a 10 us transient as the operating point) in 19 sign-off runs,
  among them ilimit at ff_hot and ss_hot and recovery at ff_hot, 0 and 50 mA; the posts took
  figures from those snapshots. The loop bench checked its `op` result, but `ac` solves its own
  point, and with the 1e12 H break it could fall back alone (loop gain 0.449 and 0.751 at 0.01 Hz
  at ff_hot_4v4 1 mA and ss_lowrc_hot 0.1 mA). An otsense run once stalled at 167.5 C until the
  30-minute time-out.
- **Cause**: the regulator at a powered VIN is a hard DC problem: here every ilimit and recovery
  point at ff_hot and ss_hot converged only by gmin stepping (true gmin stepping at three ilimit
  points), so a small change of numerics tips it into the fallback; the loop bench at
  ss_lowrc_hot, 5 and 50 mA, fails gmin and source stepping here too, even with the loop closed in
  DC. In the unpowered die, VREF at 1.2 V on gates whose supply is at 0 V still needs gmin stepping
  at ss_hot (recovery at 0 and 1 mA, by hand: the same point with VREF at 0 V converges by
  Newton alone).
- **Fix**: measure/common.py `check_dc_points`: `main` reads the run's ngspice log (run.log) and
  refuses a run that shows the fallback, naming the log's line and the analysis (its number, kind
  and temperature); a missing log or one with no analysis is an error. model/bench.py refuses it
  in each of its own runs (run line-buffered, so that the note lands by its analysis), and
  tools/error_budget.py in each budget run. The ilimit and recovery benches start from a power-up
  (VIN from 0 V in 10 us, the holding source with it; recovery checks FAULT low from 100 us). The
  loop bench drives FBA from a unity copy of FBD with the AC source in series, so that the loop is
  closed in every DC method. otsense bounds each run at 5,000 time points (`stop after`, two and a
  half times the 2,020 points that the longest run takes at the five corners); a run stopped there
  is refused by the post, naming the bound and the temperature. A bound of 20,000 was tried first:
  the planted stall below reached it only after 78 s of its run.
- **Figures** (S = `signoff sim`, with `--samples 0 -j 3` where no samples are given):
  - ilimit (`S signoff/mobilerailguard.toml ilimit --corner ff_hot`, then `ss_hot`): every point
    now converges by Newton alone; current_limit 112.325 and 112.126 mA, current_max 118.525 and
    125.066 mA, as before the change to 0.0001 mA.
  - recovery (`S ... recovery --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`): worst 1.7618% at ff_hot,
    0 mA (1.7601% before, same command on the previous deck); recovery_fault 0 at all 15. 13 of 15
    points converge by Newton; ss_hot 0 and 1 mA by dynamic gmin stepping, at VIN 0 V.
  - loop at tt (`S ... loop --corner tt`): phase_margin 56.855 to 77.323 deg and
    phase_margin_zero_load 87.115 to 87.132 deg, equal to the previous break's to 0.0001 deg.
  - loop at the crossings (`S signoff/crossings.toml loop --corner ff_hot_4v4`, then
    `ss_lowrc_hot`): ff_hot_4v4 every point measured, 53.508 deg at worst (10 mohm, 1 mA), zero
    load 88.720 deg; ss_lowrc_hot 8 of 12 points, 52.677 deg at worst (10 mohm, 1 mA), 0.1 mA
    66.191 deg, zero load 88.643 deg; at 5 and 50 mA (both ESR) the op falls back and the post
    refuses the run.
  - otsense (`S ... otsense --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`): the figures of the README's
    table (ot_trip 154.317 C at ss_hot, ot_hysteresis 13.699 C, ot_fault_delay 0.0368 us, ot_trip_vin
    155.723 C); no run reaches the bound.
  - otsense, a planted stall (a copy of the project without chgtol, `S
    signoff/mobilerailguard.toml otsense --corner tt --samples 30 --at vdd=5.5`): sample 30's run
    at 167.5 C stopped at the bound 17 s after it started, and its post failed ("stopped at the
    deck's bound of 5000 time points, at 167.5 C"); the other 29 samples gave figures. With
    chgtol, `S signoff/crossings.toml otsense --corner ss_lowrc_hot`: ot_trip 155.019 C,
    ot_hysteresis 14.44 C, ot_trip_vin 156.777 C, ot_fault_delay 0.0353 us.
  - regulation (`S signoff/crossings.toml regulation --corner ff_highrc_cold --at vdd=5.5`): 0.6157
    and 0.6873%, no_fault 0, both points by Newton alone from the power-up; `S
    signoff/mobilerailguard.toml regulation --corner tt --samples 30 --at vdd=4.4 --at esr=0.01`:
    regulation_mismatch 1.7952% at worst, no_fault_mismatch 0, no fallback and no stepping in any
    of the 31 logs.
- **Tried**: `.option itl2=2000` in the loop deck measured ss_lowrc_hot 5 and 50 mA (64.84 and
  70.80 deg at 10 mohm, 66.97 and 77.04 deg at 100 mohm) but made 0 and 0.1 mA fall back instead,
  at three times the CPU (298.7 s against 95.9 s for the 12 points); taken out. By hand on the
  5 and 50 mA points' op alone: `itl1=3000 itl2=1000` leaves 50 mA falling back; `rshunt=1e12`,
  `gmin=1e-11`, `abstol=1e-10 vntol=1e-5` converge by gmin or source stepping, and change the
  circuit or its tolerances; `method=gear` does not converge. No DC method converged by Newton alone.
- **Open**: the loop bench at ss_lowrc_hot, 5 and 50 mA, gives no figure (refused, not met); the
  VREF-at-0-V-supply point of the power-up benches needs gmin stepping at ss_hot. The refusal
  holds for every bench: the flag deck as it stands (benches/flag.sp) falls back in its fifth
  analysis at tt, 50 mA (`S signoff/mobilerailguard.toml flag --corner tt --at iload=0.05`), so
  rows vl_ratio, vl_50ma, hysteresis and fault_delay are not measured there, nor model_vl at tt
  (`S ... model --corner tt`, the same deck on the transistors), until that deck converges; the
  benches not run here (dropout, uv, iq, startup, sensehold, limitloop, dip, lostref, lostbias,
  loadstart, refsag, faulthold, reverse, budget) have not been checked for a fallback.

## Loop bench: op and ac fell back at the crossing ss_lowrc_hot, 5 and 50 mA
- **What**: with the loop closed in DC (the unity copy of FBD into FBA), the loop bench at the
  crossing ss_lowrc_hot still fell back at 5 and 50 mA: dynamic and true gmin stepping and source
  stepping failed, in op and in ac (`signoff sim signoff/crossings.toml loop --corner
  ss_lowrc_hot`), so 4 of its 12 points had no figure.
- **Tries**: a second op after the first (ngspice starts it from the first's state): 50 mA's op
  converged but its ac fell back again, and 5 mA fell back in both; `itl1=5000 itl2=2000` and
  `srcsteps=200`: every analysis still fell back at 5 mA. A `.nodeset` of every node from the
  fallback's snapshot let op converge in 10 iterations, so a DC point is there to be found.
- **Fix**: benches/loop.sp sets `.option gminfactor=3`: ngspice's dynamic gmin stepping divides gmin
  by 3 at a step instead of 10. Every point at ss_lowrc_hot and ff_hot_4v4 converges (`signoff sim
  signoff/crossings.toml loop --corner ss_lowrc_hot,ff_hot_4v4`: 52.68 to 88.72 deg, no fallback),
  and at the five corners (`S loop --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`) phase_margin is
  53.18 to 78.96 deg with no fallback. The solver's KLU (`.option klu`) also converged at both
  loads; it was not taken, since it changes the linear solver of one bench only.

## ot_sensor drawn: layout, its own sign-off and the rows on its extraction
`S` is `signoff sim signoff/mobilerailguard.toml`; each run with `--samples 0 -j 2`, 2026-12-25.
layout/ot_sensor.py draws the sensor from the kit's generators as layout/dropout_detector.py does
the detector (layout/kit.py), with its own placement and wiring: MA in the middle of a 3x3 of MB's
units (each w=10 l=4 nf=4), the 18 segments of MP1, MP2 and MP6 in two rows of columns A B C C A
B B C A, the string VS - RP - VP - RT - RTF - RTH - GND from one res_high_po_0p35 l=20 unit, RP's
five units at places 2, 8, 14, 20 and 26 of 29, RTH at 13, a dummy at each end. Rows face wiring
channels, two rows to a channel, the upper row's devices drawn mirrored; each channel's metal3
tracks are listed by hand (LANES), and the ports and every net met in two channels have metal2
trunks in the left margin. 75 device cells, 138.2 x 164.3 um (`python3 layout/ot_sensor.py`).
- **Mirror rows reversed**: with the lower row A B C C B A A B C and the upper row its reverse
  (one centroid by point symmetry), the stubs of the two rows met in their shared channel in six
  of the nine columns: where MP1 lies under MP6 the order of their series nodes' tracks must be
  the reverse of where MP6 lies under MP1. Fix: one column pattern in both rows (each device's
  three columns average the middle one), the two segments of a column consecutive, the nodes'
  tracks in series order from VIN.
- **String under the core**: the string's heads met MB_1's stubs (VS and GND) in its channel.
  Fix: the core's columns start at one x in its three rows, MNS3, MCD and MNH over the string.
- **Magic DRC 498 errors** (`python3 layout/ot_sensor.py --check`): via1 on the resistor heads,
  whose metal1 is 0.25 um wide, under a via1. Fix: a metal1 landing pad on each head. Then 2:
  two stubs of GND 0.30 um apart, their via2s overlapping. Fix: one via2 and a metal2 bridge.
  DRC 0.
- **Own sign-off** (`signoff run signoff/ot_sensor.toml`): SIGNOFF PASS; DRC (Magic's full rules
  and the KLayout deck) and LVS clean, area 22602 um^2, wiring 1509 fF (GND 742, VIN 597, PG 218,
  NG 209, BL 117, VS 115 fF); ot_trip 153.97 C (ss_hot, ss_cold) to 154.32 C (tt, ff_hot,
  ff_cold); the planted fault mb_drain_on_ma (one MB unit's drains on NG) refused by LVS.
- **Rows on the extraction** against the sensor's schematic (the configuration before its layout
  key, detector extracted in both): `S otsense --corner tt,ss_hot`: ot_trip 153.97 to 154.32 C
  (154.32 to 155.02), ot_hysteresis 13.55 to 13.60 C (13.70 to 13.97), ot_trip_vin 154.32 to
  154.67 C (155.02 to 155.37), ot_hysteresis_vin 12.91 to 13.60 C (13.75 to 14.12), ot_clear_125
  0, ot_current 4.069 uA (4.069), ot_fault_delay 0.140 to 0.175 us (0.036 to 0.037). `S lostref
  --corner tt`: 0.757 and 2.333 us (0.694 and 2.537); `S lostbias --corner tt`: 9.21 us (7.35);
  `S refsag --corner tt`: 0 us, released, FAULT at VREF 1.1398 V (the same). At the worst
  corners of the README's table, extraction only: `S otsense --corner ff_hot`: ot_trip 154.32 C,
  ot_trip_vin 154.32 C, ot_hysteresis_vin 13.60 to 13.97 C, ot_fault_delay 0.195 us; `S lostbias
  --corner ss_cold`: 10.27 us (8.72 on the schematic in the table); `S lostref --corner ff_cold`:
  0.768 and 2.857 us (2.857 in the table).
- **CPU** (user + sys of the whole `signoff sim`, one command at a time): otsense at tt and ss_hot
  (six runs with the VIN points) 108.1 s against 67.0 s, 18.0 s a run against 11.2; lostref 10.2
  against 7.2 s, lostbias 7.0 against 5.2 s, refsag 10.1 against 6.3 s. The run.sp of `S otsense
  --corner tt` by hand (ngspice -b, hsa, one thread): 12.89 s extracted, 8.28 s schematic, 10.01 s
  extracted with its 621 capacitors removed. Cause: the same 87 nodes and nearly the same time
  points (6998 against 6753 over the 23 runs), but Magic extracts each finger as a device (67 MOS
  become 106: MB 32, MA 4, MBC 4, MC1 and MC2 2 each), about 1.7 s of the 4.6 s, and the
  capacitors, about 2.9 s. The most capacitance on the core's slow nodes is the wiring out to
  the margin trunks (PG 218, NG 209 fF). No bench was changed.
- **Open**: the trip moved 0.35 to 0.7 C down and the hysteresis 0.1 to 0.8 C; mismatch on the
  extraction (each finger its own draw) and the crossings were not run; lost_bias moved 1.9 us
  later at tt: BL (117 fF, lifted by MP5's 0.3 uA) and X (76 fF) are on its path, not taken
  apart.

## Pass stage drawn (layout/pass_stage.py)
The layout, its straps and the replica placement are described in doc/pass_stage_layout.md. `S`
below is `signoff sim signoff/mobilerailguard.toml`; "main" is the same command on a scratch copy
of that configuration with main's pass_stage schematic (36b285f: 1000 fingers of 6 um, the 0.5 pF
and 0.1 pF wire loads) and no pass-stage layout. CPU is the run's own seconds (one ngspice thread:
the time from signoff's deck to the post's log, as tools/bench_time.py reads it).
- **Finger width**: the kit bins pfet_g5v0d10v5 by width and scales its corner shift with 1/w, so
  the two halves of a 6 um replica need pass fingers of their width: 2000 of 3 um. At tt, VSG 3 V
  and VSD 50 mV, 2000 x 3 um carries 24.32 mA against 25.06 mA for 1000 x 6 um (Ron 2.06 against
  2.00 ohm), with the same gate capacitance, 6.96 pF (scratch ngspice deck, op and dc sweep).
- **DRC, first cut**: 28432 errors in Magic's full rules: via1 and via2 without the extra 0.03 um
  of metal on two sides (via.5a, via2.4a), and the dummies' gate vias narrower than a via1. Pads of
  metal round every via, and a dummy's gate bar widened to take its vias: 0 errors
  (`python3 layout/pass_stage.py --check`), and signoff's DRC passes.
- **LVS, first cut**: each replica finger was drawn as a three-finger cell whose outer fingers were
  dummies (source and drain on one net) on the replica's gate. LVS counted them as devices (9
  against 6): a dummy is dropped only with every terminal on one net, as the row ends' dummies are.
  The replica cells are single fingers now; LVS passes (`signoff run signoff/pass_stage.toml`).
- **Run time, fingers against nodes**: Magic writes the array as 2265 devices. With that netlist
  the regulation run at tt (vdd 5.5 V, ESR 10 mohm) took 128 s against 9.0 s with the project's
  merged netlist (layout/extract.py: parallel fingers as one instance, mult=N m=N), both 1.1418%
  (`signoff sim` of the scratch configuration and of signoff/mobilerailguard.toml, `regulation
  --corner tt --at vdd=5.5 --at esr=0.01`); main's schematic took 8.6 s. Both netlists have the same
  11 nets and 36 capacitors, so the devices cost the time, not the nodes. The merged netlist is
  what both configurations simulate (`extracted`); signoff's pex accepts it.
- **Wiring on GATE and DR**: the extraction puts 1.40 pF on GATE (0.97 pF to VIN, 0.35 pF to VOUT,
  39 fF to GND, 33 fF to X) against the 0.5 pF estimate, and 98 fF on DR against 0.1 pF.
- **Replica ratio, block alone** (`signoff run signoff/pass_stage.toml`, five corners): 0.9969
  (ff_cold, 1 mA) to 0.9993 (ss_cold, 50 mA); at tt the schematic gives the same to 1e-5 (`signoff
  sim signoff/pass_stage.toml replica --schematic --corner tt`). DR sits 4.8 to 5.9 mV over VOUT at
  tt on both: the hold amplifier's offset at VIN 5 V.
- **Rows the extraction can move**, main against the drawn block:

| row, run | main | drawn | CPU main, s | CPU drawn, s |
|---|---|---|---|---|
| phase_margin, `S loop --corner ss_cold --at iload=0.05,0.0001 --at esr=0.01`, 50 mA | 56.48 deg | 57.53 deg | 7.7 | 7.1 |
| phase_margin, same run, 0.1 mA | 53.18 deg | 53.21 deg | 6.2 | 8.7 |
| regulation, `S regulation --corner ff_hot --at vdd=4.4 --at esr=0.01` | 1.486% | 1.532% | 3.9 | 4.3 |
| dropout, `S dropout --corner ss_hot --at iload=0.05` | 136.47 mV | 143.44 mV | 3.4 | 5.8 |
| vl_ratio, `S flag --corner tt --at iload=0.05` | 1.7801 | 1.7437 | 10.3 | 9.3 |
| vl_50ma, same run | 193.65 mV | 193.58 mV | | |
| hysteresis, same run | 38.02 mV | 37.91 mV | | |
| fault_delay, same run | 1.380 us | 1.343 us | | |

  The dropout row on main ran with the straps' resistors at zero (`--at rvin=0 --at rvout=0`).
  Of the 7.0 mV, 6.1 mV is the straps'
  metal at 125 C. Each `signoff sim` on the models configuration now also extracts the pass stage
  in Magic first: about 10 s of CPU for each command, not for each run.
- **Open**: (1) the replica fingers are single-finger cells, so each is an edge finger with no poly
  beside it, where most pass fingers sit inside a 226-finger cell; Magic writes no sa or sb and the
  kit's model gets no such term, so no run here shows what that costs in silicon. (2) The flag
  bench reads the regulator's own dropout without the straps' resistance, so vl_ratio's divisor is
  about 6 mV short at 125 C and 50 mA. (3) The cascodes sat under the array, not beside their
  replicas (since moved: "Pass stage: the cascodes beside their replicas").

## Detector repairs: MN2's drain matched, a local NB diode, the layout without a router
The review of the detector's cell and layout (2026-12-25). Runs: `S flag --corner C --at
iload=0.001,0.01,0.05 --samples 0 -j 2` with S = `signoff sim signoff/mobilerailguard.toml`,
detector extracted from the new layout, other blocks schematic; the crossings with `signoff sim
signoff/crossings.toml flag --corner C --at iload=... --samples 0`.
- **What**: MN2's drain (INP, near VOUT at the trip) sat 2.2 V above MN1's (its VGS, 1.1 V at
  50 mA), so the string carried 4.0 to 7.5% more than ISNS/5 (7% at 1 mA, 4% at 50 mA: operating
  points in ngspice of the mirror and the local bias alone, with the bias cell, the units as drawn
  (w=2 l=2 nf=1 each), INP held at 3.3 V, VIN 3.5 V, the five corners; the "operating points" below). The tail and the fixed
  share mirrored the bias cell's NB diode outside the drawn block: 1 mV between them moves the
  hysteresis at 1 mA by 0.8%. The layout's cross-coupled load lay MPXA MPA MPB MPXB in one row, not
  common centroid, and about 150 of its script's 457 lines were a general channel router.
- **Fix, cell**: a cascode on each side of the mirror, MNC1 (ten units, a diode over MN1) and MNC2
  (two units over MN2) with their gates on ISNS: at equal density M2 sits at M1, and the string
  carries ISNS/5 within 0.04% from 1 to 50 mA at the five corners (operating points). ISNS
  rises to 2.4 to 2.7 V at 50 mA, 0.6 V under DR (VOUT), where the replica's cascode MC still
  holds. The detector takes PB in place of NB: two PMOS units in series (2.5 uA) feed a diode of two
  NMOS units in series in the sense array, and the tail and the stack mirror it. Its NB stands 10
  to 20 mV above the bias cell's (the upper unit's body effect), so Ifix is 2.22 to 2.33 uA at VIN
  3.4 V against 2.03 to 2.16 uA before, and the tail 16 uA (operating points). Through PB the
  fixed share now follows VIN (the bias cell's NB-to-PB unit): +7.5% from VIN 3.4 to 5.5 V at tt,
  +36% at ff_cold; the flag's thresholds lie at VIN 3.33 to 3.58 V (flag runs below), where it
  moves Ifix by at most 4% (ff_cold), and by at most 1.2% between one load's VL and VH. Quiescent current 70.97 uA at tt
  (`S iq --corner tt --samples 0`), 4.4 uA more than the 66.53 uA before: the copy 2.5 uA, the tail
  1 uA, the stack 0.1 uA; the row allows 80 uA.
- **R1**: the string current I = k*ISNS/5 + Ifix went from k = 1.04 to 1.075 to k = 1.000, and Ifix
  up by 4 to 16%: at 50 mA (ISNS/5 = 10 uA) I falls by 2 to 4%, at 10 mA (2 uA) it rises by about
  1%, at 1 mA by 6 to 13%. VL = I*R1 and VL/dropout scale with R1's units n. The room rule of "Flag
  margins over corners, crossings and mismatch" (the lowest ratio at 50 mA times 1 - 6.2%
  against 1.1, the highest at 10 mA times 1 + 10.1% against 5.0):

| corner | dropout 10 mA | VL 10 mA | ratio 10 mA | dropout 50 mA | VL 50 mA | ratio 50 mA |
|---|---|---|---|---|---|---|
| tt | 21.96 mV | 65.45 mV | 2.980 | 108.79 mV | 189.05 mV | 1.738 |
| ss_hot | 27.56 mV | 79.56 mV | 2.886 | 136.16 mV | 226.40 mV | 1.663 |
| ss_cold | 22.47 mV | 72.44 mV | 3.224 | 110.54 mV | 208.85 mV | 1.889 |
| ff_hot | 22.49 mV | 60.03 mV | 2.669 | 111.79 mV | 171.78 mV | 1.537 |
| ff_cold | 17.21 mV | 54.77 mV | 3.183 | 85.62 mV | 158.60 mV | 1.853 |
| ss_lowrc_hot (crossing) | | | | 137.17 mV | 170.05 mV | 1.240 |
| ff_highrc_cold (crossing) | 17.11 mV | 72.71 mV | 4.250 | | | |

  Before the repair the same points read 1.265 (ss_lowrc_hot, 50 mA) and 4.194 (ff_highrc_cold,
  10 mA) (doc/crossings.md), 1.583 at ff_hot, 50 mA and 2.968 at tt, 10 mA. With n = 10: 1.240 *
  0.938 = 1.163 against 1.1 (5.7% of room) and 4.250 * 1.101 = 4.679 against 5.0 (6.9%). With n = 9
  the low end gives 1.047, with n = 11 the high end 5.15: both fail. With the new spreads over
  mismatch (`S flag --corner tt --samples 30 --at iload=0.01,0.05 -j 2`: VL/dropout 2.711 to 3.222
  at 10 mA, 3 sigma 12.0%; 1.675 to 1.867 at 50 mA, 3 sigma 7.4%) n = 10 gives 1.240 * 0.926 =
  1.148 (4.4% of room) and 4.250 * 1.120 = 4.760 (4.8%). R1 stays at 10 units, the room at the two
  ends within 1.2% of each other either way; no finer step (a unit of another length, which would
  break the string's interdigitation) is needed. The same runs: hysteresis over mismatch 11.77 to
  13.67 mV at 10 mA and 35.76 to 41.09 mV at 50 mA; FAULT's delay reaches 2.157 us in one sample
  at 50 mA (sample 14; the stretch row fault_delay is judged at the corners; 2.08 us before).
- **Hysteresis and delay**: 6.89 / 12.56 / 36.96 mV at 1 / 10 / 50 mA, tt; 5.80 mV at ff_cold,
  1 mA (5.28 before); 44.37 mV at ss_hot, 50 mA. fault_delay 1.905 us at ff_hot, 10 mA (1.982
  before), 1.925 us at the crossing ss_lowrc_hot, 50 mA. Detector alone (`signoff sim
  signoff/dropout_detector.toml detector --corner ff_cold,tt --at isns=1e-6 -j 2`): 6.073 and
  7.306 mV (5.73 mV at ff_cold before).
- **Fix, layout**: the sense array holds 44 units in four rows of eleven, point-symmetric about
  its centre: MN1, MN2 and the local diode interleaved with the stack in the inner rows (MN2's two
  units in the middle column), the cascodes with the rest of the stack in the outer rows. The load
  is eight half devices (w=5 l=2.5) in one row, XA A B XB XB B A XA. Each row's nets run on metal3
  tracks in a fixed order in the channel above it (the pair's two channels mirror each other);
  ports on metal2 trunks in the left margin; every other net of several channels on one metal4
  trunk placed by the floorplan (A and B 2 um either side of the pair's centre line, TAIL on it,
  the array's nets about the array's centre), and the script stops if two trunks would meet. The
  cell is 100.1 x 158.9 um (15752 um^2, was 11217), DRC 0 in Magic's full rules and KLayout's deck,
  LVS clean (67 device cells; `signoff run signoff/dropout_detector.toml`). Extracted wiring: A
  65.2 fF and B 65.1 fF (59 and 62 before), X and D 12.2 and 12.4 fF (17), INP 97.5 fF against
  VOUT's 65.9 fF (INP also joins the string and the array). tests/test_layout.py reads the GDS's
  instances (layout/instances.py, KLayout in $PYTHON_EXE) and holds the centroids of MN1 and MN2,
  MNC1 and MNC2, the diode and the stack, MNP and MNN, and the four loads equal within 5 nm.
- **Through ISNS's new level**: the replica's cascode MC hands its current to ISNS, now two VGS
  up; held at VOUT 3.0 V in current limit (110 uA) MC is near triode, the hold loop drives Y lower,
  and Y also drives the clamp replica's cascode MCC, whose replica then reads high: the current
  limit at ss_hot falls from 112.13 to 109.37 mA (`S ilimit --corner ss_hot --samples 0`; the
  same run of the project before the repair, from a copy of its commit 36b285f, gave 112.13), and
  the start-up inrush at ss_cold, 0 mA, 10 us from 142.04 to 131.62 mA (`S startup --corner
  ss_cold --samples 0 --at iload=0.0,0.05 --at trise=1e-5 -j 2`; 135.72 mA at 50 mA). The other
  rows this reaches, at their worst points: current_max 125.03 mA (ss_hot, VIN 5.5 V, VOUT 1.5 V;
  125.07 before), startup 2.402% (ss_hot, 0 mA, 10 us; 2.995% before) and 2.732% (ss_cold),
  fault_hold 1.0367 V (ss_cold, 1 mA, unchanged), recovery 1.764% (ff_hot, 0 mA; 1.762%),
  sense_margin 62.39 deg (ff_cold, 0.1 mA; 62.44), limit_margin 66.30 deg (ff_cold; 65.48), uv_trip
  94.233 / 94.341 / 94.223% at tt / ff_hot / ss_cold with DO 0 at the trip, dropout 108.79 mV (tt)
  and 136.16 mV (ss_hot) on the flag runs above.
- **Sign-off of the block**: `signoff run signoff/dropout_detector.toml -j 2`: SIGNOFF PASS; row
  detector_hysteresis 6.073 mV (ff_cold, 1 uA) to 44.917 mV (ss_hot, 50 uA); the planted fault
  mn2_drawn_as_mn1 (rewritten for the new script) is caught by LVS.
- **Over mismatch** (`S flag --corner tt --samples 30 --at iload=0.001 -j 2`): hysteresis at 1 mA
  6.138 to 7.934 mV (6.171 mV at least before), mean 7.025 mV, 3 sigma 18.0% of the nominal
  6.890 mV, against 10.2% in "Flag margins over corners, crossings and mismatch". The fixed share now also carries the bias cell's NB-to-PB unit
  and PB diode: in the operating points with the kit's mismatch on (30 seeds, tt, VIN 3.4 V) Ifix
  spreads 9.9% (3 sigma) from NB and 16.9% from the local diode; a copy and diode of twice the
  area give 15.6%, so the spread is the bias cell's, and the copy stays at two units. The room at
  the corner: 5.80 mV (ff_cold) * (1 - 18.0%) = 4.76 mV, against 5.28 * (1 - 10.2%) = 4.74 mV
  before; the sign-off draws mismatch at tt only, where the lowest sample is 6.14 mV. The gradient
  between the bias cell and the block, which the review named, is not in the kit's mismatch model.
- **Model and error budget** (not regenerated here): the model bench (`S model --corner tt,ff_cold
  --samples 0 -j 2`) takes mirror = 0.19996 (default 0.208481), ifix = 2.2296 uA (2.09726),
  isns0 = 15.56 nA (13.67), vos_do = 0.159 mV (0.318) at tt; model_vl 0.092% (tt) and 0.205%
  (ff_cold). In doc/error-budget.md the transresistance a = m*R1 (3.229 kohm), the nominal
  ratios (2.9692 at 10 mA, 1.7789 at 50 mA), the corner and crossing tables and terms 3, 3a, 3b
  (3b is now the local diode, the PB copy and the bias cell's PB) and 4 move.
- **Schematic against extraction**: the kit's model gives a finger of an nf=2 device 11% less
  current than one of an nf=10 device at the same bias, and an nf=1 device 9% less (operating
  points, tt and ff_cold, 1 to 50 uA), so the schematic's MN2 (w=4 nf=2) against MN1 (w=20 nf=10)
  reads the mirror 10% low once the drains match, while the drawn units are all nf=1 and read 1:5. The regulator's rows simulate the extraction; a run with
  `--schematic` reads VL low by about that share.

## Three drawn blocks in the regulator's sign-off: CPU, operating points and a planted fault
The first `make signoff` with the pass stage, the repaired detector and the sensor drawn (commit
37cf709, 8 cores): the three block sign-offs SIGNOFF PASS, the regulator's SIGNOFF FAIL, and
133.9 core-minutes of CPU (user 131.0, sys 2.9) against 89.1 for the whole `.ci/run` before.
- **Operating points**: three runs fell back to ngspice's transient snapshot and their posts
  refused them: sensehold at ss_hot, 50 mA (ac's point), loop at ss_hot, 0 mA, both ESRs (op).
  The sense-hold bench now steps gmin by 3 as the loop bench does (all ten points measured at the
  five corners, `S loop sensehold --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`). In the
  loop bench a 1e12 ohm shunt on every node cleared 0 mA but made ss_hot, 1 mA fall back at both
  ESRs; 1e13 ohm cleared all four points, as gmin steps of 2 did, and the five corners' 60 points
  are all measured with it (phase margin 53.20 to 78.64 deg, zero load 84.53 to 89.20 deg, the
  same figures as before at the points that had one).
- **Planted fault replica_outputs_merged**: it tied the clamp replica's output K to ISNS. The
  model bench's transistor run found no FAULT fall on its ramp and failed ("est_vinl out of
  interval"), so the fault check counted no row going from pass to fail. Cause: the detector's
  cascoded mirror now holds ISNS at 2.4 to 2.7 V, and the clamp's diode NCD (1.3 V) on the merged
  node takes the whole sensed current; the string carries only its fixed share and the flag no
  longer fires in dropout at 50 mA. A fault that leaves no crossing cannot fail a row, only stop
  it. It is replaced by replica_drain_on_isns: the sense replica's drain and the hold amplifier's
  input tied to ISNS, past the cascode MC. The replica's drain then sits at the mirror's 2.4 V, not
  at VOUT, and reads high near dropout: model_vl 27.4% at tt (VL 260.6 mV against the model's
  189.3 mV; `S model --corner tt` on a patched copy).
- **CPU**: per bench, from that run (tools/bench_time.py): otsense 31.9 min, flag 29.4, regulation
  15.2, the detector's own bench 15.0, uv 7.9, loop 7.1, model 4.1. What it costs, one flag run at
  tt, 10 mA, with blocks taken out of the configuration's drawn list one at a time (scratch copies
  of the configuration, the run's own seconds): all schematic 7.8 s; the pass stage merged 8.6 s;
  with the detector's extraction 12.2 s; with the sensor's too 14.8 s. The detector as redrawn has
  103 fingers and the sensor 106 (67 and 67 devices in their schematics): each finger is a device
  to evaluate. The sensor's 621 capacitors cost the rest (its own sign-off's note: 10.0 s of 12.9 s
  on the otsense deck without them).
- **Fix**: the regulator's benches take the detector and the sensor from the sign-off's own
  extraction (`signoff extract` of their configurations, which gives the schematic's net names
  that the benches probe) with parallel fingers merged by layout/extract.py: 103 fingers as 28
  instances, 106 as 67, every resistor and capacitor kept. The same flag run: 9.2 s; VL/dropout
  2.91493 against 2.91457 finger by finger, VL 65.572 against 65.564 mV, hysteresis 12.280 against
  12.445 mV, FAULT's delay 1.6305 against 1.6208 us: within the 0.2 mV and 0.2 us to which the
  flag bench reproduces under changes of its equations ("Flag bench: 139 of the sign-off's 194
  core-minutes"). otsense at tt: 0.7 against 0.9 minutes for its three runs, the same trip and
  hysteresis. The blocks' own sign-offs still simulate Magic's extraction finger by finger.
  layout/extract.py now flattens the pass stage before extracting it: the detector's capacitance
  came to 764 fF unflattened and 815.0 fF flattened, which equals the sign-off's own extraction.
- **Detector bench**: 60 s a run, from its steps of 10 uV of VIN on the slow ramps over the
  larger netlist. At 30 uV the hysteresis moves by at most 0.05 mV (ff_cold and tt, 1 to 50 uA)
  and a run takes about 22 s; at 100 uV it moved by 0.16 mV (tt, 1 uA).
- **More operating points**: the second `make signoff` (7916f82, 97.7 core-minutes: user 95.3,
  sys 2.4; the regulator's benches 85.1 bench-minutes), with the merged netlists, found two more
  fallbacks: sensehold at tt, 0.1 mA (gmin steps of 3 there; steps of 2 find all ten points) and
  uv at tt, mismatch sample 55 of 60 (the uv bench now steps gmin by 3: all 65 runs of the bench
  find their point, and the trips agree with the default's within 0.005% of 3.3 V; steps of 2
  failed sample 40). Each was checked by rerunning every run folder of the bench's last sign-off
  with the option changed. The two planted layout faults of the detector and the sensor stopped at
  their build: `make layout` now also builds the merged netlists through `signoff extract`, which
  refuses a layout that does not match; their faults rebuild the GDS alone (`make layout-gds`).
- **Detector schematic**: its mirror, cascodes and stack are written as the drawn unit with
  mult=m=N instead of nf=N, since the kit's model gives a finger of an nf=10 device 9 to 11% more
  current than a lone unit: VL at 50 mA, tt, on the schematic is now 188.913 mV against 188.914 mV
  on the extraction (`S flag --corner tt --at iload=0.05 --schematic`; the sign-off run's value).
- **The straps in VL/dropout**: the dropout deck carries the pass stage's strap resistance at the
  pins; the flag bench does not, so its VL/dropout divides by a dropout about 6 mV short at 50 mA
  and 125 C (0.0914 ohm at the high sheet resistance, 1.34 times that at 125 C; 0.0965 ohm since
  the cascodes' band, "Pass stage: the cascodes beside their replicas"). At the row's
  worst point, 1.5601 at ff_hot, 50 mA, with a dropout of about 112 mV, that would read about
  1.48 against the row's 1.1.
- **Error budget**: `make error-budget` on the drawn blocks stopped at two of its 60 mismatch runs
  (tt, sample 15 at 10 mA and 16 at 50 mA), whose powered operating point fell back; gmin steps of
  3 cleared those two and failed sample 28. The budget bench now powers up from 0 V in 10 us and
  holds VIN for 600 us, as the flag bench does, and its post refuses DO high in that hold (a test
  with one such point): all 60 samples measured (`S budget --corner tt --at iload=0.01,0.05
  --samples 30`). doc/error-budget.md is rewritten from that bench.
- **Model**: the model's defaults (model/ldo.va) are the model bench's block extraction at tt on
  the drawn blocks (its tt run in `make signoff` at 7916f82; the detector's schematic change after
  it does not reach the extraction that the model bench reads): mirror 0.19996, ifix 2.2296 uA, isns0 16.36 nA, ksense 0.99377e-3,
  vos_do 0.158 mV, rpass 2.2584 ohm, ot_trip 154.32 C, ot_hys 13.60 C; ilim 110.99 mA and iq 66.9
  uA from the same run's ilimit and iq. ptc1 and ptc2 are still from the 6 um schematic (`python3
  -m model.bench --pass-tc` needs the sign-off's environment and was not rerun).
  doc/threshold_curve.* are rewritten (`make threshold-curve`).
- **Sign-off**: `.ci/run` in a fresh clone at 756bd36, empty HOME, 8 cores: all four
  configurations SIGNOFF PASS (the regulator's 44 of 44 rows and 3 of 3 faults; the detector's,
  the pass stage's and the sensor's DRC, LVS, extraction, row and planted fault), 16 min 11 s,
  CPU user 97.28 + sys 2.48 = 99.8 core-minutes. The regulator's benches 90.2 bench-minutes
  (otsense 28.0, flag 22.1, regulation 14.4, loop 5.7, uv 5.1, model 3.4), the detector's own 6.0,
  the sensor's 1.1, the pass stage's 0.2. The faults: replica_drain_on_isns model_vl 21.5 to
  33.7% at the five corners.

## Pass stage: the cascodes beside their replicas
- **What failed**: the drawn pass stage put the cascodes MC and MCC in one row under the array with
  the clamp's diode, 4 um below it, while the block asks for them beside their replicas. Each
  replica finger's drain (DR, DC) ran to a line under its middle row, along it to the left margin's
  trunk and back along the side row's lane to its cascode: about 200 um of wire in all.
- **Cause**: the first cut placed every device outside the pass array in one row, which the
  margin trunks already reached.
- **Fix**: a band between the two middle rows holds MC and MCC side by side at the array's centre,
  between the replica fingers of the two rows (MR's fingers 39 um either side of the centre, MC
  6 um left of it and MCC 6 um right); each replica finger's drain strip runs on metal2 straight
  up (lower row) or down (upper row) to its lane in the band, and the lane to its cascode's source.
  The lanes still reach the margin, where DR and DC leave the block for the hold amplifier. NCD, an
  NMOS, stays under the array. Each cascode's cell outline is 4 um or more from any other. A test reads the
  drawn GDS and holds MC and MCC between the middle rows and inside the replica fingers' span.
- **Result** (`make layout`, `signoff run signoff/pass_stage.toml`): DRC, LVS, extraction, the
  replica row (worst 0.99691, as before) and the planted fault pass. In the merged extraction DR
  carries 66.8 fF and DC 65.1 fF, against 102.3 and 105.9 fF; K rises from 42.9 to 70.0 fF (a lane
  in the band and one under the array). The block is 218.3 um tall, not 209.2 (43918 um^2 by the
  sign-off's count, not 42248).
- **Strap resistance**: the band is a stretch of each metal4 comb finger with no strap on it. The
  script counted a comb finger as evenly tapped over the span from the first strap to the last,
  which gives VIN 47.8 and VOUT 51.8 mohm (high corner) with the band; it now counts each finger
  tap by tap from its bar, so the band counts in full for the five rows beyond it: VIN 46.3 and VOUT
  50.2 mohm at the high corner (34.7 and 37.9 nominal), against 43.9 and 47.5 before the band.
  The dropout deck carries the new values (tests/test_pass_layout.py holds them to the script's).

## Crossings with the three drawn blocks
Runs: `make crossings`'s four commands (`signoff sim signoff/crossings.toml BENCHES --corner
CROSSING --samples 0 -j 3 --out build/crossings/CROSSING`) at 84ec58e, the four started at once
rather than one after another, then `python3 tools/crossings.py --table-only`; doc/crossings.md.
- **Result**: every figure of the four crossings but three is met. fault_delay (a stretch row)
  reads 2.048 us at ss_lowrc_hot, 50 mA, against 2 us (before the drawn blocks: 2.042 us at
  10 mA); the loop bench at ff_hot_4v4, 1 mA, both ESRs, gives no figure: op and ac fell back to
  ngspice's transient snapshot, and the post refuses the run. Against the schematic-era table:
  dropout up 5 to 8 mV (the straps now in the deck), vl_ratio at 50 mA down to 1.227 (lowest,
  ss_lowrc_hot), quiescent up to 74.9 uA (ss_cold_5v5; the row is judged at tt only).
- **The loop point**: the same run by hand with signoff's .spiceinit falls back as in the table;
  without it (ngspice's default behaviour) it converges, so the step that fails is numerical. Three
  tries, each over all 108 loop points (the five corners and the four crossings, --samples 0):
  gmin steps of 2 fell back at 6 (tt, 0.1 mA among them); `.nodeset v(VOUT)=3.3` at 10 (ss_hot,
  0, 1 and 5 mA); a 1e12 ohm shunt in place of 1e13 at 4 (ss_lowrc_hot, 1 and 50 mA), where it
  gave 53.52 and 54.34 deg at the point. Each try clears the point and breaks others, so the bench
  kept gmin steps of 3 and the 1e13 ohm shunt (0 fallbacks over the other 106 points) and the
  point stayed open in signoff/pending (crossing_loop_fallback).
- **Fix**: up to 2,000 Newton iterations a gmin step (`itl2=2000`, benches/loop.sp says why), with
  gmin steps of 2: every one of the 108 points is a DC point (`make crossings` at 74534b6 and
  `signoff sim ... loop --corner` at the five corners); design review O2.

## Sign-off on this machine: one uv sample from ngspice's fallback, 128 core-minutes
Run: `.ci/run` in a fresh clone at b5b020f (empty HOME, 8 cores).
- **What failed**: (1) uv_trip_mismatch gave no value at tt, sample 38: the uv bench's operating
  point (VIN at 5 V, the regulator running) failed gmin and source stepping, even with gmin steps
  of 3, and the post refused the transient fallback; the other 59 samples and the five corners
  measured. (2) `.ci/run` printed 125.6 + 2.9 = 128.4 core-minutes, over the 120 budget; the
  regulator's benches took 106.5 bench-minutes (otsense 33.4, flag 24.3, regulation 14.3, uv 7.7,
  loop 7.2), the detector's own 8.6 and the planted faults 7.2.
- **Cause**: (1) the uv bench was the one transient bench that still started from an operating
  point with the regulator running; moving the pass stage's cascodes changed the extraction's
  capacitors, and with them the path of gmin stepping (the circuit's DC equations are the same).
  (2) This machine, not the change: `signoff sim signoff/mobilerailguard.toml B --corner tt
  --samples 0 -j 1`, four runs at once, took otsense 72.0 s and flag 70.3 s of CPU at 756bd36
  (the last CI, 99.8 core-minutes on the machine of that session) and 72.0 s and 68.5 s at
  b5b020f.
- **Fix**: (1) the uv bench starts from a power-up, as the flag, regulation and budget benches
  do: VIN from 0 V in 10 us and 600 us held, the drag's source rising with VIN to 3.2 V, the post
  reading FAULT's first fall after the hold and refusing FAULT low at the hold's end (tests/test_uv.py:
  a trip after a power-up that starts FAULT low, and FAULT low at the hold). The gmin aid is gone.
  The five corners' trips move by at most 0.002% (ff_hot 94.3324 against 94.3341%); the 60 samples
  at tt all measure (`signoff sim signoff/mobilerailguard.toml uv --corner tt --samples 60`), 93.85
  to 94.62%, and no run logs the fallback. (2) Less CPU where it was spent on nothing a row reads:
  - otsense: ot_clear_125_mismatch's 30 samples ran the whole bench (23 transients) for one
    figure from one of them. The row now sets only_hot (the 125 C run alone) and temp = 125 (the
    temperature that run has; signoff refuses a run at another temperature than its point's). A
    count alone that is 0 in every sample shows no mismatch, which signoff refuses, so the run
    also gives margin_125_mv, VREF less VP at 125 C. otsense at tt with its 30 and 60 samples:
    19.8 bench-minutes for 93 runs, every row's tt figure as before (ot_trip 154.317 C).
  - regulation: steps of 1 us at most in place of 0.5 us: half the CPU of a run, and
    vout_error_pct within 0.021% of 3.3 V of its 0.5 us value at the five corners' 20 points.

## Sign-off on a slower machine: 318.7 core-minutes
Run: `.ci/run` in a fresh clone at 20408d2 (empty HOME, 8 cores: AMD EPYC under KVM, 8 MiB of L3
shared by the 8 cores).
- **What failed**: every configuration SIGNOFF PASS, exit 0, 48 min 16 s, but the run printed
  user 314.28 + sys 4.46 = 318.7 core-minutes against the 120 allowed. The regulator's benches
  took 276.7 bench-minutes (flag 95.5, otsense 54.0, regulation 29.8, loop 24.0, uv 16.2, model
  10.5); at b5b020f, on the previous machine, flag 24.3, otsense 33.4, regulation 14.3, loop 7.2.
- **Cause**: the machine, by two measured factors. (1) One core is slower: `signoff sim
  signoff/mobilerailguard.toml flag --corner tt --samples 0 -j 1` alone took 110.7 s and, later,
  92.5 s of CPU (70.3 s on the previous machine with four such commands at once); the same flag
  deck, run by hand twice, gave 8.5 and 5.2 s of analysis, so the speed also drifts with the
  host's load. (2) Eight runs at once share the L3: eight copies of that command together took
  163 to 193 s each. Each flag run solves 1432 equations with about 400 BSIM4 instances, each with
  its own model card (the kit's mismatch models); the device load is 70% of a run's analysis
  time (ngspice's `rusage all` on run 1 at tt, 10 mA: load 5.95 s, factor 1.21 s, solve 0.41 s of
  8.44 s).
- **Tries**: ngspice's device bypass (`.option bypass=1`) cut a flag run's CPU by about a third
  but moved fault_delay at tt by +0.54 / +0.30 / +0.29 us at 1 / 10 / 50 mA and VH by up to
  0.18 mV (the three tt decks of the command above, run by hand with the option and read by
  measure/flag.py); fault_delay's worst crossing is 2.048 us against 2 us, so bypass was not kept.
  The earlier tries stand: the flag bench about seven times faster ("Flag bench: 139 of the
  sign-off's 194 core-minutes"), parallel fingers merged in the extractions, otsense's 125 C
  samples alone and the regulation bench in steps of 1 us ("Sign-off on this machine: one uv
  sample from ngspice's fallback, 128 core-minutes").
- **Again**: `.ci/run` in a fresh clone at fca1377 (the same circuits and benches; docs and
  signoff/pending changed): every configuration SIGNOFF PASS, the README's results table
  regenerated from its runs equal to the committed one, 39 min 44 s, user 255.46 + sys 3.75 =
  259.2 core-minutes (regulator's benches 220.2 bench-minutes: flag 77.1, otsense 42.5,
  regulation 25.2, loop 17.7, uv 11.5). The same work took a fifth less CPU than at 20408d2:
  the host's load moves the figure.
- **Open then**: signoff/pending, ci_cpu. No bench was changed for this machine.
- **Closed**: `.ci/run` in a fresh clone at bb8fe40, on another machine (8 cores, AMD EPYC with 32
  MiB of L3), printed user 107.43 + sys 2.84 = 110.3 core-minutes, within the 120 (regulator's
  benches 91.2 bench-minutes: flag 25.4, otsense 21.8, loop 11.1, regulation 9.0), with the loop and
  sense-hold benches' two AC runs each; ci_cpu is off the pending list. The figure still depends on
  the machine, as the two runs above show.

## Figures that move between builds
Runs: `.ci/run` in fresh clones at bb8fe40 and at 252f595 (the second differs from the first in
documents and one post's code, not in any deck, cell or layout), 2026-12-26.
- **What failed**: the same benches gave different figures in the two runs: hysteresis at ff_cold,
  1 mA 5.812 and 5.844 mV, fault_delay's worst 1.9492 and 1.9027 us, lost_reference's worst 2.7142
  and 2.6412 us, startup's worst 2.9735 and 2.9732%; the loop, sense-hold, dropout and uv figures
  were equal. The crossings at 74534b6 moved against those at 84ec58e in the same way.
- **Cause**: build/layout/pass_stage.merged.spice lists the same 45 capacitors (equal values and
  nodes) in another order, with some terminals swapped, each time layout/extract.py runs Magic on
  a new build; the detector's and the sensor's merged netlists were equal. The equations are the
  same, but ngspice adds them in another order, and the transient benches near a threshold (the
  flag's delay above all) follow the rounding.
- **Fix (not made)**: layout/extract.py writing the capacitors in one order (terminals and lines
  sorted); every figure of the sign-off would move once, so it waits for a change that reruns it.

