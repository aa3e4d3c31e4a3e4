* detector: the dropout detector alone, its hysteresis VH - VL at the sense current {isns}

* PARAMETERS
.param isns=1e-5
* the replica cascode's output: tens of megohms and a fraction of a pF, from a node held at VOUT
.param rsrc=30Meg csrc=0.3p
.param pva=3.7 pvb=3.3
.param pt1=100u pt2=800u pt3=8.8m pt4=9m pt5=17m pt6=17.7m pt7=17.8m

* SOURCES
Vin VIN 0 PWL(0 {vdd} {pt1} {vdd} {pt2} {pva} {pt3} {pvb} {pt4} {pvb} {pt5} {pva} {pt6} {vdd}
+ {pt7} {vdd})
Vout VOUT 0 3.3
Ibias 0 IBIAS 5u
Isns VOUT ISNS {isns}
Rsrc VOUT ISNS {rsrc}
Csrc VOUT ISNS {csrc}

* DUT
* PB from the project's bias cell, as in the regulator
.include cells/bias.spice
Xbias VIN 0 IBIAS NB PB bias
Xdut VIN 0 VOUT ISNS PB DO dropout_detector

* CONTROL
* VOUT is held at 3.3 V. Two transients of one VIN profile: 1 V/ms to VOUT + 0.4 V, then a slow
* ramp (50 V/s in run 1, 12.5 V/s in run 2) down to VOUT and back up to VOUT + 0.4 V, then 1 V/ms
* back to {vdd}. DO is read where it crosses VIN/2: rising on the fall (VL), falling on the rise
* (VH). The comparator's lag grows as the square root of the rate, so the post extrapolates VL and
* VH to zero rate as the flag bench does. Steps of at most 30 uV of VIN: against 10 uV the
* hysteresis moves by at most 0.05 mV (ff_cold and tt, 1 to 50 uA) for a third of the time steps;
* at 100 uV it moved by 0.16 mV.
.control
set num_threads=1
save v(vin) v(vout) v(do)
set wr_vecnames
set wr_singlescale
op
let v0 = v(vin)
set s_v0 = "$&v0"
set s_rs = 50
set run = 1
while $run <= 2
* a fresh plot for this run's scalars, so that wrdata writes one line of them
  setplot new
  let rf = 1000
  let rs = $s_rs
  let v0 = $s_v0
  let va = 3.7
  let vb = 3.3
  let t1 = 100e-6
  let t2 = t1 + (v0 - va)/rf
  let t3 = t2 + (va - vb)/rs
  let t4 = t3 + 200e-6
  let t5 = t4 + (va - vb)/rs
  let t6 = t5 + (v0 - va)/rf
  let t7 = t6 + 100e-6
  let tstop_s = t7
  let rate_vps = rs
  alterparam pt2 = $&t2
  alterparam pt3 = $&t3
  alterparam pt4 = $&t4
  alterparam pt5 = $&t5
  alterparam pt6 = $&t6
  alterparam pt7 = $&t7
  reset
  wrdata detector_meta{$run}.txt tstop_s rate_vps t2 t3 t4 t5
  let tmax = 3e-5/rs
  tran 1u $&t7 0 $&tmax
  write detector_run{$run}.raw v(vin) v(vout) v(do)
  set s_rs = 12.5
  let run = $run + 1
  set run = "$&run"
end
.endc

.end
