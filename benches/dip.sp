* dip: VIN from 5.0 V to {vdip} in 1 us, held 200 us, back in 1 us, at load {iload}

* PARAMETERS
.param esr=0.05 iload=0.01 vdip=3.35
.param tdip=300u thold=200u

* SOURCES
* The bench drives VIN itself: a power-up from 0 V to 5.0 V in 10 us (every latch starts as on a
* real die, not where the operating point's search left it), the dip, then 5.0 V again.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 0 10u 5.0 {tdip} 5.0 {tdip + 1u} {vdip} {tdip + 1u + thold} {vdip}
+ {tdip + 2u + thold} 5.0)
Iload VOUT 0 {iload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* 400 us after the dip's end: the release and VOUT's settling both fall inside. The figures count
* from t_settled, 50 us before the dip, where the run must be regulated.
.control
set num_threads=1
save v(vin) v(vout) v(fault) v(xdut.do) v(xdut.uv)
tran 0.05u 902u 0 0.2u
write dip.raw v(vin) v(vout) v(fault) v(xdut.do) v(xdut.uv)
* the scalars in a plot of their own, so that wrdata writes one line of them
setplot new
let tstop_s = 902u
let t_dip = 300u
let t_end = 502u
let t_settled = 250u
set wr_vecnames
set wr_singlescale
wrdata dip_meta.txt tstop_s t_dip t_end t_settled
.endc
.end
