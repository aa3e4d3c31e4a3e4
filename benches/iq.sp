* iq: zero-load quiescent current, taken from a transient (a failed operating point would become
* a transient one silently, so the figure is the mean over the run's last 200 us)
.param esr=0.05
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo
.control
set num_threads=1
* only the nodes that the post reads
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
