* limitloop: current-limit loop gain, opened at K, ESR {esr}

* PARAMETERS
* A 20 ohm load asks 165 mA at 3.3 V, so the clamp holds the output near 1.8 V, above the foldback.
.param esr=0.05 rload=20

* SOURCES
* KD reaches KA through 1e12 H (a short at DC, open at every frequency of interest); 1 F from KA to
* the AC source sets v(KA) = 1. Loop gain T = -v(KD)/v(KA).
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}
Rload VOUT 0 {rload}
Lbrk KD KA 1e12
Cinj KA inj 1
Vinj inj 0 DC 0 AC 1

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT KD KA ldo_limit

* CONTROL
* The operating point first, so the post can refuse an AC run taken outside the current limit.
.control
set num_threads=1
save v(vin) v(vout) v(xdut.eao) v(xdut.xlim.l) v(kd) v(ka)
op
let op_vin = v(vin)
let op_vout = v(vout)
let op_eao = v(xdut.eao)
let op_clamp_l = v(xdut.xlim.l)
set wr_vecnames
set wr_singlescale
wrdata limitloop_op.txt op_vin op_vout op_eao op_clamp_l
ac dec 40 0.01 100meg
write limitloop_ac.raw v(kd) v(ka)
.endc
.end
