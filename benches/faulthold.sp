* faulthold: VIN falling from 5 V to 0 V at load {iload}; the bench drives VIN itself

* PARAMETERS
* The load is a resistor, {iload} at 3.3 V, so that it falls with VOUT as a real load does.
.param esr=0.05 iload=0.05
.param rload={3.3/iload}

* SOURCES
* 200 us at 5 V in regulation, 1 V/ms to 3.0 V, then 0.1 V/ms to 0 V: the output capacitor then
* carries 0.1 mA. FAULT's pull-up is the harness's own 3.3 V rail, apart from VIN.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 5.0 200u 5.0 2.2m 3.0 32.2m 0)
Rload VOUT 0 {rload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* Steps of at most 5 us are 0.5 mV of VIN on the slow ramp.
.control
set num_threads=1
save v(vin) v(vout) v(fault)
tran 1u 32.2m 0 5u
write faulthold.raw v(vin) v(vout) v(fault)
let tstop_s = 32.2m
let t_slow = 2.2m
set wr_vecnames
set wr_singlescale
wrdata faulthold_meta.txt tstop_s t_slow
.endc
.end
