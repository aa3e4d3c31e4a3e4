* dropout: VIN falling into dropout at load {iload}

* PARAMETERS
.param esr=0.05 iload=0.05
.param t1=200u
.param t2={t1 + (vdd - 3.9)/1000}
.param t3={t2 + (3.9 - 3.0)/100}
* the pass stage's metal from its VIN and from its VOUT pin to its fingers, at the kit's high sheet
* resistance (layout/pass_stage.py --straps prints them); metal3/metal4's temperature coefficient
.param rvin=0.0463 rvout=0.0502 tcstrap=3.424e-3

* SOURCES
* VIN held at {vdd}, then 1 V/ms to 3.9 V and 0.1 V/ms to 3.0 V, so that the output capacitor
* carries only 0.1 mA (0.2% of 50 mA) through dropout.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 {vdd} {t1} {vdd} {t2} 3.9 {t3} 3.0)
Iload VOUT 0 {iload}

* DUT
* The extraction is capacitance only: the straps' resistance stands at the pins, so the dropout
* read between VIN and VOUT holds the drop across both.
Rvin VIN VINP {rvin} tc1={tcstrap}
Rvout VOUTP VOUT {rvout} tc1={tcstrap}
Xdut VINP 0 VOUTP VREF IBIAS FAULT ldo

* CONTROL
* VOUT's regulated value is read at the end of the hold; dropout_mv = VIN - VOUT where VOUT has
* fallen 100 mV below it.
.control
set num_threads=1
save v(vin) v(vout)
tran 1u 9.9m 0 5u
write dropout.raw v(vin) v(vout)
let tstop_s = 9.9m
let reg_from = 150u
let reg_to = 200u
set wr_vecnames
set wr_singlescale
wrdata dropout_meta.txt tstop_s reg_from reg_to
.endc
.end
