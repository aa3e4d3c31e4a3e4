* loadstart: power-up at zero load to VIN {vdd} in 10 us, then 0 to 50 mA in 1 us at 300 us, ESR {esr}

* PARAMETERS
.param esr=0.05
.param tstep=300u thold=99u

* SOURCES
* VIN from 0 V in 10 us with no load: VOUT overshoots on the ramp and can only fall back through
* the divider, so the step finds the amplifier wherever the power-up left it. The load is a current
* source, 0 until the step, 50 mA for 100 us from its 1 us edge, then 0 again in 1 us.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 0 10u {vdd})
Iload VOUT 0 PWL(0 0 {tstep} 0 {tstep + 1u} 50m {tstep + 1u + thold} 50m {tstep + 2u + thold} 0)

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* 200 us past the release: the dip, the load's release and its overshoot fall inside. A 0.5 us
* largest step bounds the run to at least 1200 points; the post refuses a run short of tstop_s.
* The figures count from t_settled, 50 us before the step, where the run must be regulated.
.control
set num_threads=1
save v(vout) v(fault)
tran 0.1u 600u 0 0.5u
write loadstart.raw v(vout) v(fault)
* the scalars in a plot of their own, so that wrdata writes one line of them
setplot new
let tstop_s = 600u
let t_step = 300u
let t_settled = 250u
set wr_vecnames
set wr_singlescale
wrdata loadstart_meta.txt tstop_s t_step t_settled
.endc
.end
