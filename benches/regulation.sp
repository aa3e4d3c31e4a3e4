* regulation: VOUT in regulation at VIN {vdd}, ESR {esr}. Load: 0, 25 mA (the load where VOUT is centred),
* 1 mA, a 1 to 50 mA step with a 1 us edge, 50 to 1 mA with a 1 us edge, then 0.
* The plateaus give VOUT at 0, 25 and 50 mA; FAULT must stay high throughout.
.param esr=0.05
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo
Iload VOUT 0 PWL(0 0 200u 0 210u 25m 500u 25m 510u 1m 700u 1m 701u 50m 900u 50m 901u 1m
+ 1100u 1m 1110u 0 1300u 0)
.control
set num_threads=1
* only the nodes that the post reads
save v(vout) v(fault)
tran 0.1u 1300u 0 0.5u
write regulation.raw v(vout) v(fault)
let tstop_s = 1300u
* windows for the plateau means: the last 50 us of each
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
