* regulation: VOUT at VIN {vdd}, ESR {esr}, over load plateaus and steps

* PARAMETERS
.param esr=0.05

* SOURCES
* The bench drives VIN itself: a power-up from 0 V to {vdd} in 10 us, so that every latch starts as
* on a real die and not where the operating point's search left it; the figures count from 600 us,
* long after FAULT's release and the power-up's overshoot.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 0 10u {vdd})

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* LOAD
* From 800 us: 25 mA (where VOUT is centred), 1 mA, 1 to 50 mA in 1 us, 50 to 1 mA in 1 us,
* then 0.
Iload VOUT 0 PWL(0 0 800u 0 810u 25m 1100u 25m 1110u 1m 1300u 1m 1301u 50m 1500u 50m 1501u 1m
+ 1700u 1m 1710u 0 1900u 0)

* CONTROL
* The plateaus' last 50 us give VOUT at 0, 25 and 50 mA; FAULT must stay high from 600 us on.
.control
set num_threads=1
save v(vout) v(fault)
* steps of 1 us at most: the load's edges are breakpoints, and ngspice's error control shortens
* the steps through each response. Over the five corners' 20 points, vout_error_pct at 1 us is
* within 0.021% of 3.3 V (0.7 mV) of its value at 0.5 us, and a run takes half the CPU time.
tran 0.1u 1900u 0 1u
write regulation.raw v(vout) v(fault)
let tstop_s = 1900u
let t_settled = 600u
let w0_from = 750u
let w0_to = 800u
let w25_from = 1050u
let w25_to = 1100u
let w50_from = 1450u
let w50_to = 1500u
set wr_vecnames
set wr_singlescale
wrdata regulation_meta.txt tstop_s t_settled w0_from w0_to w25_from w25_to w50_from w50_to
.endc
.end
