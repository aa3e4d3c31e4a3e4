* uv: VOUT dragged below regulation in current limit, VIN {vdd}

* PARAMETERS
.param esr=0.05

* SOURCES
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* DC AID
* ngspice's gmin stepping in steps of 3 rather than 10: with the drawn blocks, the operating point
* of one mismatch sample at tt (55 of 60) failed gmin and source stepping at the default; steps of
* 3 find every point of the bench, and the trips they give agree within 0.005% of 3.3 V.
.option gminfactor=3

* DRAG
* A 5 ohm resistor from VOUT to a source falling from 3.2 V: the load grows until the current
* limit holds it, and from there VOUT = Vdrag + 5 ohm * Ilim follows the source down at 0.1 V/ms.
* The slow stretch covers trips from Vdrag 2.9 V down to 2.0 V, for any limit from 50 to 150 mA.
Rdrag VOUT drag 5
Vdrag drag 0 PWL(0 3.2 200u 3.2 500u 2.9 9.5m 2.0)

* CONTROL
* trip_pct = VOUT at FAULT's fall over 3.3 V. DO and UV are read at the trip: the trip must come
* from UV, with DO still 0.
.control
set num_threads=1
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
