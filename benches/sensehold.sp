* sensehold: the sense replica's hold loop gain at DR by double injection, load {iload}

* PARAMETERS
.param esr=0.05 iload=0.05

* SOURCES
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}
Iload VOUT 0 {iload}
Visns ISD ISA 0

* LOOP BREAK: DOUBLE INJECTION AT DR
* Vinj in series from the replica's side DRD to the hold amplifier's gate DRA (0 V at DC, so the
* hold loop is closed in every DC method), Iinj a shunt into DRA. DR keeps both its loads: MC's
* source impedance, some hundreds of kohm at 0.1 mA, and the gate, which together make a pole near
* the crossover. The first AC run drives Vinj (Tv = -v(DRD)/v(DRA)), the second Iinj (Ti from
* i(Vinj)); measure/loop.py combines them, T = (Tv*Ti - 1)/(Tv + Ti + 2).
Vinj DRA DRD DC 0 AC 1
Iinj 0 DRA DC 0 AC 0

* DC AID
* Up to 2,000 Newton iterations in each step of gmin stepping (itl2), against the configuration's
* 500: at 125 C the stepping's path folds where the supervision blocks (the undervoltage and
* over-temperature comparators, the fault output's release delay) leave the fault state that they
* take under a large gmin, and with 500 iterations Newton did not cross the fold at ss_hot, 50 mA,
* so that ngspice fell back to its transient snapshot. With gmin stepping in steps of 2 rather than
* 10 and a 1e12 ohm shunt on every node (1 pA a volt) it finds all 18 points of the five corners
* and the four crossings. These change how the point is searched for, not the point.
* keepopinfo keeps each AC run's own operating point as a plot, which the post checks.
.option gminfactor=2 rshunt=1e12 itl2=2000 keepopinfo

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT DRD DRA ISD ISA ldo_hold

* CONTROL
* Two AC runs, each from its own operating point, which keepopinfo keeps as a plot (op1, op2): the
* post refuses either run unless its point is regulated, with the hold loop holding DR at VOUT,
* and reads the sensed current (ISNS into the detector's diode) against ILOAD/1000 from the first.
.control
set num_threads=1
save v(vin) v(vout) v(xdut.eao) v(xdut.xlim.l) v(drd) v(dra) v(xdut.y) i(visns) i(vinj)
set wr_vecnames
set wr_singlescale
* the series source: Tv
ac dec 40 0.01 100meg
write sensehold_acv.raw v(drd) v(dra)
setplot op1
let op_vin = v(vin)
let op_vout = v(vout)
let op_eao = v(xdut.eao)
let op_clamp_l = v(xdut.xlim.l)
let op_dr = v(drd)
let op_y = v(xdut.y)
let op_isns = i(visns)
let op_iload = @iload[dc]
wrdata sensehold_opv.txt op_vin op_vout op_eao op_clamp_l op_dr op_y op_isns op_iload
* the shunt source: Ti
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.01 100meg
write sensehold_aci.raw i(vinj)
setplot op2
let op_vin = v(vin)
let op_vout = v(vout)
let op_eao = v(xdut.eao)
let op_clamp_l = v(xdut.xlim.l)
let op_dr = v(drd)
let op_y = v(xdut.y)
let op_isns = i(visns)
let op_iload = @iload[dc]
wrdata sensehold_opi.txt op_vin op_vout op_eao op_clamp_l op_dr op_y op_isns op_iload
.endc
.end
