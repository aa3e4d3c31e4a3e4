* replica: the pass stage alone, 1000 ISNS over the pass current at the load {iload}

* PARAMETERS
.param iload=0.01
* error_amp's I_ref, which sinks from X against the wind-up replica (about 56 nA at tt)
.param iref=56n

* SOURCES
Vin VIN 0 {vdd}
Ibias 0 IBIAS 5u
Iload VOUT 0 {iload}
* the regulator's loop, ideal: GATE moves so that the pass device carries the load with VOUT at
* 3.3 V (a gain of 1e4 leaves VOUT within 0.2 mV of it)
Egate GATE 0 VOUT VREG 1e4
Vreg VREG 0 3.3
* the pass current, out of the block's VOUT pin
Vpass VOUTP VOUT 0
* ISNS held at K, the clamp replica's diode carrying the same current: where a diode of the
* detector's kind holds it; the source reads the sensed current
Esns ISNS 0 K 0 1
Iref X 0 {iref}

* DUT
* the hold amplifier and its bias from the project's cells, as in the regulator: Y holds DR at VOUT
.include cells/bias.spice
.include cells/sense_hold.spice
Xbias VIN 0 IBIAS NB PB bias
Xhold VIN 0 VOUT DR NB Y sense_hold
Xdut VIN 0 GATE VOUTP Y DR ISNS K X pass_stage

* CONTROL
* One operating point; the post reads the two currents and checks VOUT and DR.
.control
set num_threads=1
op
write replica.raw v(vout) v(dr) v(gate) i(vpass) i(esns)
.endc

.end
