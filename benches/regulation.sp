* regulation: VOUT at VIN {vdd}, ESR {esr}, over load plateaus and steps

* PARAMETERS
.param esr=0.05

* SOURCES
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* LOAD
* 0, 25 mA (where VOUT is centred), 1 mA, 1 to 50 mA in 1 us, 50 to 1 mA in 1 us, then 0.
Iload VOUT 0 PWL(0 0 200u 0 210u 25m 500u 25m 510u 1m 700u 1m 701u 50m 900u 50m 901u 1m
+ 1100u 1m 1110u 0 1300u 0)

* CONTROL
* The plateaus' last 50 us give VOUT at 0, 25 and 50 mA; FAULT must stay high throughout.
.control
set num_threads=1
save v(vout) v(fault)
tran 0.1u 1300u 0 0.5u
write regulation.raw v(vout) v(fault)
let tstop_s = 1300u
let w0_from = 150u
let w0_to = 200u
let w25_from = 450u
let w25_to = 500u
let w50_from = 850u
let w50_to = 900u
set wr_vecnames
set wr_singlescale
wrdata regulation_meta.txt tstop_s w0_from w0_to w25_from w25_to w50_from w50_to
.endc
.end
