* budget: the flag's threshold taken apart at load {iload}, for the VL/dropout error budget

* PARAMETERS
.param esr=0.05 iload=0.01
* the VIN profile's levels and times, set before each run by alterparam
.param pv0={vdd} pva=4.3 pvb=4.2 pvc=4.1 pvd=4.0 pve=3.1
.param pt1=600u pt2=700u pt3=800u pt4=900u pt5=1000u pt6=1100u

* BENCH
.include cells/ldo.spice
.include benches/harness.inc

* SOURCES
* VIN powers the regulator up from 0 V in 10 us and holds {vdd} to 600 us, as in the flag bench, so
* that the only operating point is the unpowered one: over mismatch, the powered operating point
* failed gmin and source stepping in 2 of 60 samples, and gmin steps of 3 moved the failure to a
* third.
Vin VIN 0 PWL(0 0 10u {pv0} {pt1} {pv0} {pt2} {pva} {pt3} {pvb} {pt4} {pvc} {pt5} {pvd} {pt6} {pve})
Iload VOUT 0 {iload}
* DRD and DRA joined: the hold loop stays closed; Visns reads the sensed current
Vdr DRD DRA 0
Visns ISD ISA 0

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT DRD DRA ISD ISA ldo_hold

* CONTROL
* Run 1: VIN falls at 1 V/ms to 3.1 V; it places the windows at DO's rise (VL) and at VOUT fallen
* 100 mV (dropout). Run 2: the same fall at 12.5 V/s through 30 mV windows around run 1's two
* points (steps of 20 uV of VIN), at 1 V/ms between them. The post reads, on run 2, the sensed
* current, the string's drop VIN - V(INP) just before DO rises (Istring*R1 with MP3 on), the trip
* and the dropout.
.control
set num_threads=1
* only the nodes that the post reads
save v(vin) v(vout) v(xdut.do) v(xdut.xdet.inp) i(visns)
set wr_vecnames
set wr_singlescale
* VIN's level, the fourth entry of Vin's PWL list
let pwl = @vin[pwl]
let v0 = pwl[3]
set s_v0 = "$&v0"
* run 1: 1 V/ms all the way; its windows are empty (all levels at v0)
set s_va = "$&v0"
set s_vb = "$&v0"
set s_vc = "$&v0"
set s_vd = "$&v0"
set s_rs = 1000
set run = 1
while $run <= 2
* a fresh plot for this run's scalars, so that wrdata writes one line of them
  setplot new
  let rf = 1000
  let rs = $s_rs
  let v0 = $s_v0
  let va = $s_va
  let vb = $s_vb
  let vc = $s_vc
  let vd = $s_vd
  let ve = 3.1
* breakpoints 0.1 us apart at least, so that no two PWL times coincide
  let t1 = 600e-6
  let t2 = t1 + (v0 - va)/rf + 1e-7
  let t3 = t2 + (va - vb)/rs + 1e-7
  let t4 = t3 + (vb - vc)/rf + 1e-7
  let t5 = t4 + (vc - vd)/rs + 1e-7
  let t6 = t5 + (vd - ve)/rf + 1e-7
  let tstop_s = t6
  let rate_vps = rs
  let reg_from = t1 - 50e-6
  let reg_to = t1
  let tmax = 1e-6
  if $run = 2
    let tmax = 2e-5/rs
  end
  alterparam pva = $&va
  alterparam pvb = $&vb
  alterparam pvc = $&vc
  alterparam pvd = $&vd
  alterparam pve = $&ve
  alterparam pt2 = $&t2
  alterparam pt3 = $&t3
  alterparam pt4 = $&t4
  alterparam pt5 = $&t5
  alterparam pt6 = $&t6
  reset
  wrdata budget_meta{$run}.txt tstop_s rate_vps reg_from reg_to t2 t3 t4 t5
  tran 0.1u $&tstop_s 0 $&tmax
  write budget_run{$run}.raw v(vin) v(vout) v(xdut.do) v(xdut.xdet.inp) i(visns)
  if $run = 1
*   Windows around run 1's VIN at DO's rise and where VOUT has fallen 100 mV. DO rises late on
*   the fast ramp (about 2 mV of VIN), so the upper window reaches further above its point.
*   A crossing missing here leaves the windows empty and the post reports it.
    meas tran b1_vinl find v(vin) when v(xdut.do)=1.65 rise=1 from=600u
    meas tran b1_vreg avg v(vout) from=550u to=600u
    let b1_lvl = b1_vreg - 0.1
    meas tran b1_vind find v(vin) when v(vout)=$&b1_lvl fall=1 from=600u
    let wa = b1_vinl + 0.02
    let wb = b1_vinl - 0.01
    let wc = b1_vind + 0.015
    if wc > wb - 0.001
      let wc = wb - 0.001
    end
    let wd = b1_vind - 0.015
    if wd < 3.11
      let wd = 3.11
    end
    set s_va = "$&wa"
    set s_vb = "$&wb"
    set s_vc = "$&wc"
    set s_vd = "$&wd"
    set s_rs = 12.5
  end
  let run = $run + 1
  set run = "$&run"
end
.endc
.end
