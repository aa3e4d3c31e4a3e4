* iq: zero-load quiescent current

* PARAMETERS
.param esr=0.05

* SOURCES
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* From a transient, since a failed operating point would silently become a transient one: the
* figure is the mean over the run's last 200 us.
.control
set num_threads=1
save i(vin) v(vout)
tran 1u 400u
write iq.raw i(vin) v(vout)
let tstop_s = 400u
let t_from = 200u
set wr_vecnames
set wr_singlescale
wrdata iq_meta.txt tstop_s t_from
.endc
.end
