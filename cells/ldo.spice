* ldo: the regulator, and wrappers that open its loops for the AC benches. Wiring only.
* NB, PB    bias for NMOS and PMOS current sources (5 uA units)
* EAO       error amplifier's OTA output; the current limit pulls it up
* GATE      pass device gate (follower output)
* Y, DR     sense replica's cascode gate and drain, held at VOUT by sense_hold
* K         clamp replica's diode: ILOAD/1000 as a voltage, into current_limit
* FB, UVS   divider taps: regulation feedback and undervoltage sense
* ISNS      sensed load current, ILOAD/1000, into the detector
* DO, UV    dropout and undervoltage, 1 = VIN = fault
.subckt ldo VIN GND VOUT VREF IBIAS FAULT
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FB NB PB EAO GATE error_amp
Xpass VIN GND GATE VOUT Y DR ISNS K pass_stage
Xhold VIN GND VOUT DR NB Y sense_hold
Xlim VIN GND K VOUT NB PB EAO current_limit
Xdiv VOUT GND FB UVS divider
Xdet VIN GND VOUT ISNS NB DO dropout_detector
Xuv VIN GND UVS VREF NB UV uv_comparator
* OT: the over-temperature input, tied to GND until its sensor exists
Xfo VIN GND DO UV GND FAULT fault_output
.ends ldo

* ldo_loop: the same wiring with the feedback path opened for the loop bench. The divider's tap
* FBD and the error amplifier's input FBA are separate pins; the bench joins them for DC and
* injects between them for AC. Every other line is the ldo's, net for net.
.subckt ldo_loop VIN GND VOUT VREF IBIAS FAULT FBD FBA
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FBA NB PB EAO GATE error_amp
Xpass VIN GND GATE VOUT Y DR ISNS K pass_stage
Xhold VIN GND VOUT DR NB Y sense_hold
Xlim VIN GND K VOUT NB PB EAO current_limit
Xdiv VOUT GND FBD UVS divider
Xdet VIN GND VOUT ISNS NB DO dropout_detector
Xuv VIN GND UVS VREF NB UV uv_comparator
Xfo VIN GND DO UV GND FAULT fault_output
.ends ldo_loop

* ldo_hold: the ldo with the sense replica's hold loop opened at DR for the sensehold bench. The
* replica's drain DRD and the hold amplifier's input DRA are separate pins; the bench joins them
* for DC and injects between them for AC. DR is driven from MC's source, and its load beyond the
* break is one gate. ISNS is split too (ISD from the replica, ISA into the detector), so that the
* bench can read the sensed current through a 0 V source.
.subckt ldo_hold VIN GND VOUT VREF IBIAS FAULT DRD DRA ISD ISA
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FB NB PB EAO GATE error_amp
Xpass VIN GND GATE VOUT Y DRD ISD K pass_stage
Xhold VIN GND VOUT DRA NB Y sense_hold
Xlim VIN GND K VOUT NB PB EAO current_limit
Xdiv VOUT GND FB UVS divider
Xdet VIN GND VOUT ISA NB DO dropout_detector
Xuv VIN GND UVS VREF NB UV uv_comparator
Xfo VIN GND DO UV GND FAULT fault_output
.ends ldo_hold

* ldo_limit: the ldo with the current-limit loop opened at K for the limitloop bench. The clamp
* replica's diode drives KD; the copy stack's gates take KA. K is a diode's low impedance and its
* load beyond the break is four gates.
.subckt ldo_limit VIN GND VOUT VREF IBIAS FAULT KD KA
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FB NB PB EAO GATE error_amp
Xpass VIN GND GATE VOUT Y DR ISNS KD pass_stage
Xhold VIN GND VOUT DR NB Y sense_hold
Xlim VIN GND KA VOUT NB PB EAO current_limit
Xdiv VOUT GND FB UVS divider
Xdet VIN GND VOUT ISNS NB DO dropout_detector
Xuv VIN GND UVS VREF NB UV uv_comparator
Xfo VIN GND DO UV GND FAULT fault_output
.ends ldo_limit
