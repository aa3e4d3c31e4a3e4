* uv: VOUT dragged slowly below regulation with the regulator in current limit. A 5 ohm resistor
* from VOUT to a source that falls from 3.2 V: the load grows until the current limit holds it, and
* from there VOUT = Vdrag + 5 ohm * Ilim follows the source down at 0.1 V/ms (the limit may lie
* anywhere from 50 to 150 mA: the slow stretch covers trips from Vdrag 2.9 V down to 2.0 V).
* trip_pct = VOUT at FAULT's fall over 3.3 V. DO and UV are read at the trip: the trip
* must come from UV, with DO still 0.
.param esr=0.05
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo
Rdrag VOUT drag 5
Vdrag drag 0 PWL(0 3.2 200u 3.2 500u 2.9 9.5m 2.0)
.control
set num_threads=1
* only the nodes that the post reads
save v(vin) v(vout) v(fault) v(xdut.do) v(xdut.uv)
tran 1u 9.5m 0 5u
write uv.raw v(vin) v(vout) v(fault) v(xdut.do) v(xdut.uv)
let tstop_s = 9.5m
let t_slow = 500u
set wr_vecnames
set wr_singlescale
wrdata uv_meta.txt tstop_s t_slow
.endc
.end
