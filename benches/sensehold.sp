* sensehold: the sense replica's hold loop gain, opened at DR, load {iload}

* PARAMETERS
.param esr=0.05 iload=0.05

* SOURCES
* DRD reaches DRA through 1e12 H (a short at DC, open at every frequency of interest); 1 F from DRA
* to the AC source sets v(DRA) = 1. Loop gain T = -v(DRD)/v(DRA).
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}
Iload VOUT 0 {iload}
Lbrk DRD DRA 1e12
Cinj DRA inj 1
Vinj inj 0 DC 0 AC 1
Visns ISD ISA 0

* DC AID
* A 1e12 ohm shunt on every node (1 pA a volt): without it the operating point at ss_hot, 0.1 mA
* failed gmin and source stepping, and ngspice's transient fallback left DR at VIN, since the loop
* break carries no current in its 10 us. gmin stepping in steps of 2 rather than 10: with the drawn
* blocks, ac's operating point at ss_hot, 50 mA failed gmin and source stepping at the default, and
* in steps of 3 the point at tt, 0.1 mA failed; steps of 2 find all ten.
.option rshunt=1e12
.option gminfactor=2

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT DRD DRA ISD ISA ldo_hold

* CONTROL
* The operating point first: regulated, the hold loop holding DR at VOUT, and the sensed current
* (ISNS into the detector's diode) against ILOAD/1000.
.control
set num_threads=1
save v(vin) v(vout) v(xdut.eao) v(xdut.xlim.l) v(drd) v(dra) v(xdut.y) i(visns)
op
let op_vin = v(vin)
let op_vout = v(vout)
let op_eao = v(xdut.eao)
let op_clamp_l = v(xdut.xlim.l)
let op_dr = v(drd)
let op_y = v(xdut.y)
let op_isns = i(visns)
let op_iload = @iload[dc]
set wr_vecnames
set wr_singlescale
wrdata sensehold_op.txt op_vin op_vout op_eao op_clamp_l op_dr op_y op_isns op_iload
ac dec 40 0.01 100meg
write sensehold_ac.raw v(drd) v(dra)
.endc
.end
