* ilimit: VOUT held at 3.0 V (the regulator wants 3.3 V, so its loop drives the pass device fully on
* and only the current-limit clamp bounds the current); ilim_ma is the current sourced into the
* holding source, as the mean of the last 100 us of a 400 us transient (settled, no ringing left).
.param esr=0.05
.include cells/ldo.spice
.include benches/harness.inc
Vin VIN 0 {vdd}
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo
Vhold VOUT 0 3.0
.control
set num_threads=1
* only the nodes that the post reads
save i(vhold) v(vout)
tran 1u 400u 0 2u
write ilimit.raw i(vhold) v(vout)
let tstop_s = 400u
let t_from = 300u
set wr_vecnames
set wr_singlescale
wrdata ilimit_meta.txt tstop_s t_from
.endc
.end
