* lostref: VREF from 1.2 V to {vref_end} in 10 us with the regulator running, VIN 5 V, load {iload}

* PARAMETERS
.param esr=0.05 iload=0.01 vref_end=0
.param rload={3.3/iload} tlose=300u

* SOURCES
* The bench drives VIN itself: a power-up from 0 V to 5 V in 10 us, so that every latch starts as
* on a real die and not where the operating point's search left it; FAULT is released and VOUT
* settled long before the loss. The load is a resistor, as a real load that falls with VOUT.
.include cells/ldo.spice
.include benches/board.inc
Vin VIN 0 PWL(0 0 10u 5.0)
Vref VREF 0 PWL(0 1.2 {tlose} 1.2 {tlose + 10u} {vref_end})
Ibias 0 IBIAS 5u
Rload VOUT 0 {rload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
.control
set num_threads=1
save v(vout) v(fault)
tran 0.1u 600u 0 0.5u
write lost.raw v(vout) v(fault)
* the scalars in a plot of their own, so that wrdata writes one line of them
setplot new
let tstop_s = 600u
let t_lose = 300u
let t_settled = 250u
set wr_vecnames
set wr_singlescale
wrdata lost_meta.txt tstop_s t_lose t_settled
.endc
.end
