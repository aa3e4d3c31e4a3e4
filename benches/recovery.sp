* recovery: leaving dropout, load {iload}; the bench drives VIN itself (3.0 V, then 5.5 V in 1 us)

* PARAMETERS
.param esr=0.05 iload=0.05 tstep=300u

* SOURCES
* A power-up from 0 V to 3.0 V in 10 us, so that the operating point is the unpowered die's, which
* Newton finds directly, and every latch starts as on a real die; the rest of 300 us at 3.0 V
* settles the dropout state (FAULT low from t_settled on); VOUT is then watched for 2 ms at 5.5 V.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 0 10u 3.0 {tstep} 3.0 {tstep + 1u} 5.5)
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
let t_settled = 100u
set wr_vecnames
set wr_singlescale
wrdata recovery_meta.txt tstop_s t_step t_settled
.endc
.end
