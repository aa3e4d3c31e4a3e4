* loop: loop gain at load {iload}, ESR {esr}, by double injection at the error amplifier's FB input

* PARAMETERS
.param esr=0.05 iload=0.05

* SOURCES
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT FBD FBA ldo_loop

* DC AID
* Up to 2,000 Newton iterations in each step of gmin stepping (itl2), against the configuration's
* 500: at 125 C the stepping's path folds where the supervision blocks (the undervoltage and
* over-temperature comparators, the fault output's release delay) leave the fault state that they
* take under a large gmin, and with 500 iterations Newton did not cross the fold at 8 of the 108
* points of the five corners and the four crossings, so that ngspice fell back to its transient
* snapshot. With gmin stepping in steps of 2 rather than 10 and a 1e13 ohm shunt on every node
* (0.1 pA a volt, against the divider's 4 uA) it finds all 108. These change how the point is
* searched for, not the point.
* keepopinfo keeps each AC run's own operating point as a plot, which the post checks.
.option gminfactor=2 rshunt=1e13 itl2=2000 keepopinfo

* LOOP BREAK AND LOAD
* Vinj in series from the divider's tap FBD to the error amplifier's input FBA (0 V at DC, so the
* loop is closed in every DC method ngspice tries, and op and ac solve one closed circuit), Iinj a
* shunt into FBA. FB keeps both its loads: the divider's resistance and the input pair's gate. The
* first AC run drives Vinj (Tv = -v(FBD)/v(FBA)), the second Iinj (Ti from i(Vinj));
* measure/loop.py combines them, T = (Tv*Ti - 1)/(Tv + Ti + 2).
Vinj FBA FBD DC 0 AC 1
Iinj 0 FBA DC 0 AC 0
Iload VOUT 0 {iload}

* CONTROL
* Two AC runs, each from its own operating point, which keepopinfo keeps as a plot (op1, op2):
* the post refuses either run if its point is not the regulated one, and any run that fell back to
* ngspice's transient snapshot. The clamp's sense node L sits at VIN while the current limit is off.
.control
set num_threads=1
save v(vin) v(vout) v(xdut.eao) v(xdut.xlim.l) v(fbd) v(fba) i(vinj)
set wr_vecnames
set wr_singlescale
* the series source: Tv
ac dec 40 0.01 100meg
write loop_acv.raw v(fbd) v(fba)
setplot op1
let op_vin = v(vin)
let op_vout = v(vout)
let op_eao = v(xdut.eao)
let op_clamp_l = v(xdut.xlim.l)
wrdata loop_opv.txt op_vin op_vout op_eao op_clamp_l
* the shunt source: Ti
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.01 100meg
write loop_aci.raw i(vinj)
setplot op2
let op_vin = v(vin)
let op_vout = v(vout)
let op_eao = v(xdut.eao)
let op_clamp_l = v(xdut.xlim.l)
wrdata loop_opi.txt op_vin op_vout op_eao op_clamp_l
.endc
.end
