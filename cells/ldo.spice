.subckt ldo VIN GND VOUT VREF IBIAS FAULT

* BLOCKS
* NB, PB: the 5 uA NMOS and PMOS units. EAO: the OTA's output, which the current limit pulls up.
* Y, DR: the sense replica's cascode gate and drain, held at VOUT. K: the clamp replica's diode.
* ISNS: ILOAD/1000 into the detector. X: the 1:10 replica's drain, low while the pass device is
* nearly off (error_amp's wind-up clamp and overshoot sink on VOUT). DO, UV, OT: dropout,
* undervoltage and over-temperature (or a lost bias current), VIN when at fault. IPT: a copy of the
* sensor's PTAT current, the reference check's yardstick.
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FB NB PB EAO GATE X VOUT error_amp
Xpass VIN GND GATE VOUT Y DR ISNS K X pass_stage
Xhold VIN GND VOUT DR NB Y sense_hold
Xlim VIN GND K VOUT NB PB EAO current_limit
Xdiv VOUT GND FB UVS divider
Xdet VIN GND VOUT ISNS PB DO dropout_detector
Xuv VIN GND UVS VREF NB IPT UV uv_comparator
Xot VIN GND VREF NB PB OT IPT ot_sensor
Xfo VIN GND DO UV OT FAULT fault_output
.ends ldo

.subckt ldo_loop VIN GND VOUT VREF IBIAS FAULT FBD FBA

* FEEDBACK OPENED AT FB
* The divider's tap FBD and the amplifier's input FBA are separate pins; every other line is the
* ldo's, net for net.
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FBA NB PB EAO GATE X VOUT error_amp
Xpass VIN GND GATE VOUT Y DR ISNS K X pass_stage
Xhold VIN GND VOUT DR NB Y sense_hold
Xlim VIN GND K VOUT NB PB EAO current_limit
Xdiv VOUT GND FBD UVS divider
Xdet VIN GND VOUT ISNS PB DO dropout_detector
Xuv VIN GND UVS VREF NB IPT UV uv_comparator
Xot VIN GND VREF NB PB OT IPT ot_sensor
Xfo VIN GND DO UV OT FAULT fault_output
.ends ldo_loop

.subckt ldo_hold VIN GND VOUT VREF IBIAS FAULT DRD DRA ISD ISA

* HOLD LOOP OPENED AT DR
* The replica's drain DRD and the hold amplifier's input DRA are separate pins; DR's load beyond
* the break is one gate. ISNS is split too (ISD from the replica, ISA into the detector), so that a
* bench can read the sensed current.
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FB NB PB EAO GATE X VOUT error_amp
Xpass VIN GND GATE VOUT Y DRD ISD K X pass_stage
Xhold VIN GND VOUT DRA NB Y sense_hold
Xlim VIN GND K VOUT NB PB EAO current_limit
Xdiv VOUT GND FB UVS divider
Xdet VIN GND VOUT ISA PB DO dropout_detector
Xuv VIN GND UVS VREF NB IPT UV uv_comparator
Xot VIN GND VREF NB PB OT IPT ot_sensor
Xfo VIN GND DO UV OT FAULT fault_output
.ends ldo_hold

.subckt ldo_limit VIN GND VOUT VREF IBIAS FAULT KD KA

* CURRENT-LIMIT LOOP OPENED AT K
* The clamp replica's diode drives KD, and the copy stack's gates take KA: K is a diode's low
* impedance, and its load beyond the break is four gates.
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FB NB PB EAO GATE X VOUT error_amp
Xpass VIN GND GATE VOUT Y DR ISNS KD X pass_stage
Xhold VIN GND VOUT DR NB Y sense_hold
Xlim VIN GND KA VOUT NB PB EAO current_limit
Xdiv VOUT GND FB UVS divider
Xdet VIN GND VOUT ISNS PB DO dropout_detector
Xuv VIN GND UVS VREF NB IPT UV uv_comparator
Xot VIN GND VREF NB PB OT IPT ot_sensor
Xfo VIN GND DO UV OT FAULT fault_output
.ends ldo_limit
