* uv: VOUT dragged below regulation in current limit, VIN {vdd}

* PARAMETERS
.param esr=0.05

* SOURCES
* A power-up, as the flag bench's: VIN from 0 V to {vdd} in 10 us, then 600 us held, so that the
* run starts from the all-zero point and needs no operating point with the regulator running.
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 PWL(0 0 10u {vdd})

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* DRAG
* A 5 ohm resistor from VOUT to a source that rises with VIN to 3.2 V (20 mA at 3.3 V) and holds
* through the power-up, then falls: the load grows until the current limit holds it, and from
* there VOUT = Vdrag + 5 ohm * Ilim follows the source down at 0.1 V/ms. The slow stretch covers
* trips from Vdrag 2.9 V down to 2.0 V, for any limit from 50 to 150 mA.
Rdrag VOUT drag 5
Vdrag drag 0 PWL(0 0 10u 3.2 600u 3.2 900u 2.9 9.9m 2.0)

* CONTROL
* trip_pct = VOUT at FAULT's first fall after the power-up's hold (t_hold, where FAULT must stand
* high) over 3.3 V. DO and UV are read at the trip: the trip must come from UV, with DO still 0.
.control
set num_threads=1
save v(vin) v(vout) v(fault) v(xdut.do) v(xdut.uv)
tran 1u 9.9m 0 5u
write uv.raw v(vin) v(vout) v(fault) v(xdut.do) v(xdut.uv)
let tstop_s = 9.9m
let t_hold = 600u
let t_slow = 900u
set wr_vecnames
set wr_singlescale
wrdata uv_meta.txt tstop_s t_hold t_slow
.endc
.end
