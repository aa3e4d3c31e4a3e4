* refsag: VREF sags from 1.2 V to 0.9 V at 0.15 V/ms and comes back, regulator running at VIN {vdd}, load {iload}

* PARAMETERS
.param esr=0.05 iload=0.01
.param rload={3.3/iload} tsag=300u

* SOURCES
* The bench drives VIN itself: a power-up from 0 V to {vdd} in 10 us, so that every latch starts as
* on a real die and not where the operating point's search left it. VREF holds 1.2 V to tsag, falls
* to 0.9 V in 2 ms (0.15 V/ms: slower than any check's delay, so FAULT must fall where VOUT leaves
* 90%), holds 100 us, comes back to 1.2 V in 1 ms and holds 300 us. The load is a resistor.
.include cells/ldo.spice
.include benches/board.inc
Vin VIN 0 PWL(0 0 10u {vdd})
Vref VREF 0 PWL(0 1.2 {tsag} 1.2 {tsag + 2m} 0.9 {tsag + 2.1m} 0.9 {tsag + 3.1m} 1.2)
Ibias 0 IBIAS 5u
Rload VOUT 0 {rload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
.control
set num_threads=1
save v(vout) v(fault) v(vref)
tran 0.5u 3700u 0 1u
write refsag.raw v(vout) v(fault) v(vref)
* the scalars in a plot of their own, so that wrdata writes one line of them
setplot new
let tstop_s = 3700u
let t_sag = 300u
let t_settled = 250u
let t_back_end = 3400u
set wr_vecnames
set wr_singlescale
wrdata refsag_meta.txt tstop_s t_sag t_settled t_back_end
.endc
.end
