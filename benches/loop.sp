* loop: loop gain at load {iload}, ESR {esr}, broken at the error amplifier's FB input

* PARAMETERS
.param esr=0.05 iload=0.05

* SOURCES
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT FBD FBA ldo_loop

* DC AID
* ngspice's gmin stepping in steps of 3 rather than 10: at ss_lowrc_hot, VIN 4.4 V, 5 and 50 mA the
* default steps failed (gmin and source stepping) and both op and ac fell back to ngspice's transient
* snapshot. The step size changes how the point is searched for, not the point. A 1e13 ohm shunt on
* every node (0.1 pA a volt, against the divider's 4 uA): with the drawn blocks, op at ss_hot, 0 mA,
* 10 mohm failed gmin and source stepping without it.
.option gminfactor=3
.option rshunt=1e13

* LOOP BREAK AND LOAD
* A unity copy of FBD drives FBA through the AC source, so the loop is closed in every DC method
* ngspice tries (Newton, gmin and source stepping alike), and op and ac solve one closed circuit;
* FBD sees no load beyond the divider, and FBA a source, as at a break. With the AC source in
* series, v(FBA) = v(FBD) + 1, and the loop gain is T = -v(FBD)/v(FBA).
Ebrk FBX 0 FBD 0 1
Vinj FBA FBX DC 0 AC 1
Iload VOUT 0 {iload}

* CONTROL
* The operating point first, so that the post can refuse an AC run taken away from the regulated
* point; ac solves the same closed circuit again, and the post refuses the run if either analysis
* fell back to ngspice's transient snapshot. The clamp's sense node L sits at VIN while the current
* limit is off.
.control
set num_threads=1
save v(vin) v(vout) v(xdut.eao) v(xdut.xlim.l) v(fbd) v(fba)
op
let op_vin = v(vin)
let op_vout = v(vout)
let op_eao = v(xdut.eao)
let op_clamp_l = v(xdut.xlim.l)
set wr_vecnames
set wr_singlescale
wrdata loop_op.txt op_vin op_vout op_eao op_clamp_l
ac dec 40 0.01 100meg
write loop_ac.raw v(fbd) v(fba)
.endc
.end
