* flag: the tracking dropout flag at load {iload}, FAULT read where it crosses 1.65 V

* PARAMETERS
.param esr=0.05 iload=0.01
* the VIN profile's levels and times, set before each run by alterparam
.param pv0={vdd} pva=4.3 pvb=4.2 pvc=4.1 pvd=4.0 pve=3.1 pvf=3.5 pvg=3.6
.param pt1=200u pt2=300u pt3=400u pt4=500u pt5=600u pt6=700u pt7=750u pt8=850u pt9=950u
+ pt10=1050u pt11=1150u

* BENCH
.include cells/ldo.spice
.include benches/harness.inc

* SOURCES
Vin VIN 0 PWL(0 {pv0} {pt1} {pv0} {pt2} {pva} {pt3} {pvb} {pt4} {pvc} {pt5} {pvd} {pt6} {pve}
+ {pt7} {pve} {pt8} {pvf} {pt9} {pvg} {pt10} {pv0} {pt11} {pv0})
Iload VOUT 0 {iload}

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* Four transients of one VIN profile, each from a regulated start:
*  run 1: VIN falls from {vdd} to 3.1 V at 1 V/ms and rises back at 1 V/ms; it places the windows.
*  runs 2 and 3: the same at 0.05 and 0.0125 V/ms through 40 mV windows around run 1's VL, dropout
*    and VH points, in steps of 20 uV of VIN.
*  run 4: from 0.1 V above run 1's VL, VIN falls at 1 V/ms through VL in 20 ns steps (20 uV of VIN):
*    FAULT's delay after VIN - VOUT crosses the static VL.
* The comparator's lag grows as the square root of the rate, so the post extrapolates VL and VH from
* runs 2 and 3 to zero rate. Dropout is read on run 3's fall (the output capacitor carries 12.5 uA).
.control
set num_threads=1
* only the nodes that the post reads
save v(vin) v(vout) v(fault)
set wr_vecnames
set wr_singlescale
op
let v0 = v(vin)
set s_v0 = "$&v0"
* run 1: 1 V/ms down and up; its windows are empty (all levels at v0, the rise at 3.2 V)
set s_va = "$&v0"
set s_vb = "$&v0"
set s_vc = "$&v0"
set s_vd = "$&v0"
set s_vf = 3.2
set s_vg = 3.2
set s_rs = 1000
set s_t1 = 200e-6
set s_ve = 3.1
set run = 1
while $run <= 4
* a fresh plot for this run's scalars, so that wrdata writes one line of them
  setplot new
  let rf = 1000
  let rs = $s_rs
  let v0 = $s_v0
  let va = $s_va
  let vb = $s_vb
  let vc = $s_vc
  let vd = $s_vd
  let ve = $s_ve
  let vf = $s_vf
  let vg = $s_vg
* breakpoints 0.1 us apart at least, so that no two PWL times coincide
  let t1 = $s_t1
  let t2 = t1 + (v0 - va)/rf + 1e-7
  let t3 = t2 + (va - vb)/rs + 1e-7
  let t4 = t3 + (vb - vc)/rf + 1e-7
  let t5 = t4 + (vc - vd)/rs + 1e-7
  let t6 = t5 + (vd - ve)/rf + 1e-7
  let t7 = t6 + 50e-6
  let t8 = t7 + (vf - ve)/rf + 1e-7
  let t9 = t8 + (vg - vf)/rs + 1e-7
  let t10 = t9 + (v0 - vg)/rf + 1e-7
  let t11 = t10 + 100e-6
  let tstop_s = t11
  let rate_vps = rs
  let reg_from = t1 - 50e-6
  let reg_to = t1
  let tmax = 1e-6
  if $run > 1
    let tmax = 2e-5/rs
  end
  if $run = 4
*   the run ends after the fall's hold; its rise is not simulated. Its regulated window is the
*   hold's last 20 us, after FAULT's release (at most 16 us) from an operating point that ngspice
*   found as a transient one.
    let tstop_s = t7
    let rate_vps = rf
    let tmax = 2e-8
    let reg_from = t1 - 20e-6
  end
  alterparam pva = $&va
  alterparam pvb = $&vb
  alterparam pvc = $&vc
  alterparam pvd = $&vd
  alterparam pve = $&ve
  alterparam pvf = $&vf
  alterparam pvg = $&vg
  alterparam pt1 = $&t1
  alterparam pt2 = $&t2
  alterparam pt3 = $&t3
  alterparam pt4 = $&t4
  alterparam pt5 = $&t5
  alterparam pt6 = $&t6
  alterparam pt7 = $&t7
  alterparam pt8 = $&t8
  alterparam pt9 = $&t9
  alterparam pt10 = $&t10
  alterparam pt11 = $&t11
  reset
  wrdata flag_meta{$run}.txt tstop_s rate_vps reg_from reg_to t2 t6 t7 t10
  tran 0.1u $&tstop_s 0 $&tmax
  write flag_run{$run}.raw v(vin) v(vout) v(fault)
  if $run = 1
*   Windows for runs 2 and 3 around run 1's crossings: VIN at FAULT's fall (VL), VIN where VOUT
*   has fallen 100 mV (dropout), VIN at FAULT's rise (VH). A crossing missing here leaves the
*   windows empty and the post reports the missing crossing.
    meas tran est_vinl find v(vin) when v(fault)=1.65 fall=1
    meas tran est_vinh find v(vin) when v(fault)=1.65 rise=1
    meas tran est_vreg avg v(vout) from=150u to=200u
    let est_lvl = est_vreg - 0.1
    meas tran est_vind find v(vin) when v(vout)=$&est_lvl fall=1
    let w = 0.02
*   the two falling windows in descending order of VIN, the lower one kept below the upper
    let chi = est_vinl
    let clo = est_vind
    if est_vind > est_vinl
      let chi = est_vind
      let clo = est_vinl
    end
    let wa = chi + w
    let wb = chi - w
    let wc = clo + w
    if wc > wb
      let wc = wb
    end
    let wd = clo - w
    if wd < 3.11
      let wd = 3.11
    end
    if wd > wc - 0.001
      let wd = wc - 0.001
    end
    let wf = est_vinh - w
    if wf < 3.11
      let wf = 3.11
    end
    let wg = est_vinh + w
    set s_va = "$&wa"
    set s_vb = "$&wb"
    set s_vc = "$&wc"
    set s_vd = "$&wd"
    set s_vf = "$&wf"
    set s_vg = "$&wg"
    set s_rs = 50
    set s_vl = "$&est_vinl"
  end
  if $run = 2
    set s_rs = 12.5
  end
  if $run = 3
*   run 4 starts regulated 0.1 V above VL and falls at 1 V/ms to 0.05 V under it
    let v4 = $s_vl + 0.1
    let ve4 = $s_vl - 0.05
    if ve4 < 3.1
      let ve4 = 3.1
    end
    set s_v0 = "$&v4"
    set s_va = "$&v4"
    set s_vb = "$&v4"
    set s_vc = "$&v4"
    set s_vd = "$&v4"
    set s_ve = "$&ve4"
    set s_vf = "$&ve4"
    set s_vg = "$&ve4"
    set s_rs = 1000
    set s_t1 = 50e-6
    alterparam pv0 = $&v4
  end
  let run = $run + 1
  set run = "$&run"
end
.endc
.end
