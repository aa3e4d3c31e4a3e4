* reverse: VOUT held at {vhold} above VIN; VIN open, then VIN at 0 V through 1 ohm

* PARAMETERS
* rsrc is the VIN source's series resistance: 1 Tohm (open) in run 1, 1 ohm in run 2.
.param esr=0.05 vhold=3.3 rsrc=1e12

* SOURCES
* VOUT rises to {vhold} in 100 us and is held there 900 us. VIN carries the user's 1 uF and a
* 10 kohm load; the IP's own supply draw is on VIN too.
.include cells/ldo.spice
.include benches/harness.inc
Vhold VOUT 0 PWL(0 0 100u {vhold})
Vsrc SRC 0 0
Rsrc SRC VIN {rsrc}
Cvin VIN 0 1u
Rvin VIN 0 10k

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* Each figure is the mean of the run's last 100 us.
.control
set num_threads=1
save v(vin) i(vhold)
set wr_vecnames
set wr_singlescale
let tstop_s = 1m
let t_from = 900u
wrdata reverse_meta.txt tstop_s t_from
tran 1u 1m 0 2u
write reverse_open.raw v(vin) i(vhold)
alterparam rsrc = 1
reset
tran 1u 1m 0 2u
write reverse_short.raw v(vin) i(vhold)
.endc
.end
