* ldo: the mobilerailguard regulator, 3.3 V and 50 mA from VIN 3.0 to 5.5 V, with its FAULT flag.
* Wiring only; no device at this level (architecture.md, "Block diagram"). The leaf cells are
* listed in the sign-off configuration and reach the deck through its cells.spice.
*
* Internal nets: NB, PB   bias for NMOS and PMOS current sources (5 uA units)
*                EAO      error amplifier's OTA output (the clamp pulls it up)
*                GATE     pass device gate (follower output)
*                FB, UVS  divider taps: regulation feedback and undervoltage sense
*                ISNS     sensed load current, ILOAD/1000, into the detector
*                DO, UV   dropout and undervoltage, 1 = VIN = fault
.subckt ldo VIN GND VOUT VREF IBIAS FAULT
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FB NB PB EAO GATE error_amp
Xpass VIN GND GATE EAO VOUT ISNS NB PB pass_stage
Xdiv VOUT GND FB UVS divider
Xdet VIN GND VOUT ISNS NB DO dropout_detector
Xuv VIN GND UVS VREF NB UV uv_comparator
* OT: the later over-temperature sensor's input, tied to GND until it exists
Xfo VIN GND DO UV GND FAULT fault_output
.ends ldo

* ldo_loop: the same wiring with the feedback path opened for the loop bench. The divider's tap
* FBD and the error amplifier's input FBA are separate pins; the bench joins them for DC and
* injects between them for AC. Every other line is the ldo's, net for net.
.subckt ldo_loop VIN GND VOUT VREF IBIAS FAULT FBD FBA
Xbias VIN GND IBIAS NB PB bias
Xea VIN GND VREF FBA NB PB EAO GATE error_amp
Xpass VIN GND GATE EAO VOUT ISNS NB PB pass_stage
Xdiv VOUT GND FBD UVS divider
Xdet VIN GND VOUT ISNS NB DO dropout_detector
Xuv VIN GND UVS VREF NB UV uv_comparator
Xfo VIN GND DO UV GND FAULT fault_output
.ends ldo_loop
