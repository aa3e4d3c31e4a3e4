# error_amp: tail headroom and room for EAO towards VIN

The two repairs of design-notes part 1, "Error amplifier headroom". Every `signoff sim` below is
`signoff sim signoff/mobilerailguard.toml BENCH --samples 0 -j 3` with the options shown, run from
the worktree (dropout detector from its extraction). "op table" is a scratch operating point of
`ldo` (the loop bench's header, VREF 1.2 V, IBIAS 5 uA, ESR 10 mohm) with device probes.

## Failures met

### Tail in triode at ss_cold (S4)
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

### Start-up inrush 153.7 mA with a 5.3 uA tail
- **What**: inrush 153.7 mA at ss_cold, 0 mA, 10 us ramp (limit 150; it was 139.9)
  (`signoff sim ... startup ilimit`); current_max 133.9 mA (was 126.7).
- **Cause**: the current limit's MCL must beat the OTA's whole sink. The old tail starved to 3.7 to
  4.3 uA at ss_cold; the nine-unit tail sank 5.3 uA at every EAO level, so the clamp engaged later.
  Seven units (4.1 uA) gave 129.6 mA.
- **Fix**: eight units, 4.7 uA at tt (the old tail gave 4.56 uA there): inrush 139.3 mA,
  current_max 125.1 mA.

### Mirror in triode at ff_hot, 0 mA (S3)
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

### Dropout figure moves by about 1 mV between runs of the same netlist
- The dropout post reads VOUT's regulated value from the transient's start, which stays on the
  operating point that ngspice's gmin stepping found; the same deck with a different save list
  settled 2.4 to 2.7 mV apart in VOUT (ss_hot, 50 mA), within the default reltol. GATE's level is
  the steadier measure: at the dropout point 1.286 V against 1.289 V before, its lowest level
  1.151 V against 1.155 V at ss_hot; 1.378 V against 1.383 V at ss_cold (scratch copy of the
  dropout run with GATE saved). The repair costs no gate drive.

## Final figures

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

## Open
- Tail current against tt: -2.7% at ss_cold, VIN 3.35 V (the target is 2%); within 2% from about
  VIN 4 V up. The rest is the PMOS copy's and the NB stack's rise with VIN (about 1.5%/V).
- Tail headroom in dropout (VIN 3.0 V at ss_cold): 0.058 V at 0 mA, 0.021 V at 50 mA, as explained
  under the table.
- fault_delay, a stretch row, 2.011 us at ff_hot, 10 mA; not looked into.
- Not run here: uv, model, faulthold, dip, lostref, lostbias, reverse, the mismatch rows of the flag
  and the current limit, and the crossings.
