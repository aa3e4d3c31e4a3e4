* startup: VIN from 0 V to {vdd} in {trise}, resistive load for {iload} at 3.3 V

* PARAMETERS
* A load of 0 is no resistor at all: 1 Gohm stands for it.
.param esr=0.05 iload=0.05 trise=1e-5
.param rload={iload > 0 ? 3.3/iload : 1e9}

* SOURCES
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 0 {trise} {vdd})
Rload VOUT 0 {rload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* 1.2 ms past the ramp: FAULT's release and VOUT's settling both fall inside.
.control
set num_threads=1
save v(vin) v(vout) v(fault) i(vin)
let tstop_s = 1.2m + @vin[pwl][2]
tran 0.1u $&tstop_s 0 1u
write startup.raw v(vout) v(fault) i(vin)
set wr_vecnames
set wr_singlescale
setplot new
let tstop_s = 1.2m + @vin[pwl][2]
let t_ramp_end = @vin[pwl][2]
wrdata startup_meta.txt tstop_s t_ramp_end
.endc
.end
