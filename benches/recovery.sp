* recovery: leaving dropout, load {iload}; the bench drives VIN itself (3.0 V, then 5.5 V in 1 us)

* PARAMETERS
.param esr=0.05 iload=0.05 tstep=300u

* SOURCES
* 300 us at 3.0 V settle the dropout state (FAULT low); VOUT is then watched for 2 ms at 5.5 V.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 3.0 {tstep} 3.0 {tstep + 1u} 5.5)
Iload VOUT 0 {iload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
.control
set num_threads=1
save v(vin) v(vout) v(fault)
tran 0.1u 2.3m 0 1u
write recovery.raw v(vin) v(vout) v(fault)
let tstop_s = 2.3m
let t_step = 300u
set wr_vecnames
set wr_singlescale
wrdata recovery_meta.txt tstop_s t_step
.endc
.end
