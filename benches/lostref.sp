* lostref: VREF from 1.2 V to {vref_end} in 10 us with the regulator running, VIN 5 V, load {iload}

* PARAMETERS
.param esr=0.05 iload=0.01 vref_end=0
.param rload={3.3/iload} tlose=100u

* SOURCES
* The bench drives VIN itself at 5 V. The load is a resistor, as a real load that falls with VOUT.
.include cells/ldo.spice
.include benches/board.inc
Vin VIN 0 5.0
Vref VREF 0 PWL(0 1.2 {tlose} 1.2 {tlose + 10u} {vref_end})
Ibias 0 IBIAS 5u
Rload VOUT 0 {rload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
.control
set num_threads=1
save v(vout) v(fault)
tran 0.1u 400u 0 0.5u
write lost.raw v(vout) v(fault)
* the scalars in a plot of their own, so that wrdata writes one line of them
setplot new
let tstop_s = 400u
let t_lose = 100u
set wr_vecnames
set wr_singlescale
wrdata lost_meta.txt tstop_s t_lose
.endc
.end
