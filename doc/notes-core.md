# Design notes, core: pass stage, sense hold, current limit, leaving dropout

Each entry: what failed, its cause, the fix, and the run that showed it. Figures are on the
schematic. "signoff sim ... B --corner C" stands for
`signoff sim signoff/mobilerailguard.toml B --corner C`; "scratch" runs are plain decks in
build/scratch with the kit header of sizing/kit.py.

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
- **Copy**: 4 series units against a 5-unit diode (the plan's equation now carries the stack's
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

## Start-up figure near 3%
- The start-up row's error runs from VOUT's first entry into the band, so its first sample inside
  the band is itself up to 3% off: the figure reads near 3% whenever VOUT enters slowly (2.93% at
  tt, 50 mA, 100 us) although VOUT then stays well inside. The post takes the first sample inside
  the band, never an interpolated crossing, so the figure cannot exceed 3% by rounding.

## tools/junctions.py doubles the line break after an inline comment
- A device line with a ` $ ` comment keeps its line break inside the comment and gets a second one,
  so every run adds a blank line after such devices. The cells here were tidied after each run.
