* ilimit: VOUT held at {vhold}, VIN {vdd}

* PARAMETERS
* At 3.0 V the regulator wants 3.3 V, so its loop drives the pass device fully on and only the
* current-limit clamp bounds the current; at 1.5 V and 0 V the output is shorted.
.param esr=0.05 vhold=3.0

* SOURCES
* The bench drives VIN itself: a power-up from 0 V to {vdd} in 10 us, so that the operating point
* is the unpowered die's, which Newton finds directly, and every latch starts as on a real die. The
* holding source rises with VIN, so that VOUT never stands above VIN.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 0 10u {vdd})
Vhold VOUT 0 PWL(0 0 10u {vhold})

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* ilim_ma is the current sourced into the holding source and iin_ma the current drawn from VIN
* (the output current plus the quiescent current), each as the mean of the last 100 us of 400 us.
.control
set num_threads=1
save i(vhold) i(vin) v(vout)
tran 1u 400u 0 2u
write ilimit.raw i(vhold) i(vin) v(vout)
let tstop_s = 400u
let t_from = 300u
set wr_vecnames
set wr_singlescale
wrdata ilimit_meta.txt tstop_s t_from
.endc
.end
