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
Vin VIN 0 PWL(0 0 10u {pv0} {pt1} {pv0} {pt2} {pva} {pt3} {pvb} {pt4} {pvc} {pt5} {pvd} {pt6} {pve}
+ {pt7} {pve} {pt8} {pvf} {pt9} {pvg} {pt10} {pv0} {pt11} {pv0})
Iload VOUT 0 {iload}
* run 4's time grid: pulse trains whose edges are breakpoints that hold the time step at 200 ns for
* the 20 us before the fine grid, and at 20 ns through FAULT's fall (its figure within 0.005 us of a
* run at 20 ns throughout, tt). In 1 us steps up to 2 us before VL, FAULT fell up to 4.2 us before
* VL in 4 of 30 samples at 10 mA (tt), and 1.40 us after it with the 200 ns grid. The other runs
* leave both trains after their stop time.
.param pbd=1 pbn=1 pqd=1 pqn=1
Vbp BP 0 PULSE(0 1 {pbd} 20n 20n 20n 80n {pbn})
Rbp BP 0 1k
Vbq BQ 0 PULSE(0 1 {pqd} 200n 200n 200n 800n {pqn})
Rbq BQ 0 1k

* DUT
Xdut VIN 0 VOUT VREF IBIAS FAULT ldo

* CONTROL
* Four transients of one VIN profile, each from a power-up (VIN from 0 V to {vdd} in 10 us) and
* 600 us at {vdd}, so that no run needs an operating point with the regulator running:
*  run 1: VIN falls at 10 V/ms to 3.9 V (VIN - VOUT 0.6 V, the 50 mA row's VL limit), at 1 V/ms to
*    3.1 V, and rises back the same way; it places the windows.
*  runs 2 and 3: the same at 0.05 and 0.0125 V/ms through windows around run 1's VL, dropout and VH
*    points, 2 V/ms between them, in steps of 0.1 mV of VIN at most (s_res). Not faster: after a
*    10 V/ms fall FAULT fell on entering a window 5.5 mV over VL (tt, 10 mA).
*  run 4: VIN falls at 10 V/ms to 0.1 V above run 1's VL, holds 50 us, then falls at 1 V/ms to 20 mV
*    under run 3's, in steps of 2 us, of 200 ns for 20 us and of 20 ns from 2 us before run 3's VL
*    to 6 us after it: FAULT's
*    delay after VIN - VOUT crosses the static VL. The delay depends on how VIN came near VL (at tt,
*    50 mA: 1.41 us after this hold, 0.34 us on a 1 V/ms fall all the way from 5 V); the row judges
*    the start that settles nearest VL.
* The comparator's lag grows as the square root of the rate, so the post extrapolates VL and VH from
* runs 2 and 3 to zero rate. Dropout is read on run 3's fall (the output capacitor carries 12.5 uA).
* On run 1's rise FAULT lags by its release delay (about 11 mV at 1 V/ms), so the VH window reaches
* 26 mV under run 1's point and 4 mV over it; the falling windows reach 10 mV either side. A static
* point outside its window is read where VIN moves fast, and the post refuses it.
.control
set num_threads=1
* only the nodes that the post reads
save v(vin) v(vout) v(fault)
set wr_vecnames
set wr_singlescale
* VIN's level before the fall, {vdd}: the second level of Vin's PWL list
let pwl = @vin[pwl]
let v0 = pwl[3]
set s_v0 = "$&v0"
let vtop = 3.9
if vtop > v0
  let vtop = v0
end
* run 1: 10 V/ms to vtop, 1 V/ms through the band down to 3.1 V and up to vtop again
set s_va = "$&vtop"
set s_vb = 3.1
set s_vc = 3.1
set s_vd = 3.1
set s_vf = 3.1
set s_vg = "$&vtop"
set s_rs = 1000
set s_rf = 10000
set s_tmax = 2e-6
* runs 2 and 3: at most 0.1 mV of VIN a step
set s_res = 1e-4
set s_hold = 0
set s_pbd = 1
set s_pbn = 1
set s_pqd = 1
set s_pqn = 1
set s_ve = 3.1
set run = 1
while $run <= 4
* a fresh plot for this run's scalars, so that wrdata writes one line of them
  setplot new
  let rf = $s_rf
  let rs = $s_rs
  let v0 = $s_v0
  let va = $s_va
  let vb = $s_vb
  let vc = $s_vc
  let vd = $s_vd
  let ve = $s_ve
  let vf = $s_vf
  let vg = $s_vg
  let hold = $s_hold
* breakpoints 0.1 us apart at least, so that no two PWL times coincide
  let t1 = 600e-6
  let t2 = t1 + (v0 - va)/rf + 1e-7
  let t3 = t2 + hold + (va - vb)/rs + 1e-7
  let t4 = t3 + (vb - vc)/rf + 1e-7
  let t5 = t4 + (vc - vd)/rs + 1e-7
  let t6 = t5 + (vd - ve)/rf + 1e-7
  let t7 = t6 + 50e-6
  let t8 = t7 + (vf - ve)/rf + 1e-7
  let t9 = t8 + (vg - vf)/rs + 1e-7
* the rise back to {vdd} after the VH window, at 10 V/ms: nothing is read there
  let t10 = t9 + (v0 - vg)/10000 + 1e-7
  let t11 = t10 + 100e-6
  let tstop_s = t11
  let rate_vps = rs
  let reg_from = t1 - 50e-6
  let reg_to = t1
  let tmax = $s_tmax
  if $run = 4
*   the run ends 10 us after the fall's end; its rise is not simulated
    let t7 = t6 + 10e-6
    let tstop_s = t7
  end
* the stop time rounded up to 10 us, so that `tran` gets it exactly as the meta file records it
  let tstop_s = ceil(tstop_s * 1e5) * 1e-5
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
  alterparam pbd = $s_pbd
  alterparam pbn = $s_pbn
  alterparam pqd = $s_pqd
  alterparam pqn = $s_pqn
  reset
  let grid_from = $s_pbd
  let grid_to = $s_pbd + $s_pbn * 80e-9
  wrdata flag_meta{$run}.txt tstop_s rate_vps reg_from reg_to t2 t6 t7 t10 grid_from grid_to
  tran 0.1u $&tstop_s 0 $&tmax
  write flag_run{$run}.raw v(vin) v(vout) v(fault)
  if $run = 1
*   Windows for runs 2 and 3 around run 1's crossings: VIN at FAULT's fall (VL), VIN where VOUT
*   has fallen 100 mV (dropout), VIN at FAULT's rise (VH). A crossing missing here leaves the
*   windows empty and the post reports the missing crossing.
    meas tran est_vinl find v(vin) when v(fault)=1.65 fall=1 from=600u
    meas tran est_vinh find v(vin) when v(fault)=1.65 rise=1 from=600u
    meas tran est_vreg avg v(vout) from=550u to=600u
    let est_lvl = est_vreg - 0.1
    meas tran est_vind find v(vin) when v(vout)=$&est_lvl fall=1 from=600u
    let w = 0.01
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
    let wf = est_vinh - 0.026
    if wf < 3.11
      let wf = 3.11
    end
    let wg = est_vinh + 0.004
    set s_va = "$&wa"
    set s_vb = "$&wb"
    set s_vc = "$&wc"
    set s_vd = "$&wd"
    set s_vf = "$&wf"
    set s_vg = "$&wg"
    set s_rs = 50
    set s_rf = 2000
    let tm = $s_res/50
    set s_tmax = "$&tm"
    set s_vl = "$&est_vinl"
  end
  if $run = 2
    set s_rs = 12.5
    let tm = $s_res/12.5
    set s_tmax = "$&tm"
  end
  if $run = 3
*   run 4 falls at 10 V/ms to 0.1 V above run 1's VL point, holds 50 us, and falls at 1 V/ms to
*   20 mV under VL3, VIN at FAULT's fall on this run's 0.0125 V/ms window, within 0.1 mV of the
*   static VL (run 1's 1 V/ms reading, after its 10 V/ms fall, is up to 8 mV high).
    meas tran vl3 find v(vin) when v(fault)=1.65 fall=1 from=600u
    let v4 = $s_vl + 0.1
    let ve4 = vl3 - 0.02
    if ve4 < 3.1
      let ve4 = 3.1
    end
    set s_va = "$&v4"
    set s_vb = "$&v4"
    set s_vc = "$&v4"
    set s_vd = "$&ve4"
    set s_ve = "$&ve4"
    set s_vf = "$&ve4"
    set s_vg = "$&ve4"
    set s_rs = 1000
    set s_rf = 10000
    set s_hold = 50e-6
    set s_tmax = 2e-6
*   the fall at 1 V/ms starts at t4; VIN reaches VL3 (v4 - VL3)/(1 V/ms) later and FAULT falls 0.9
*   to 2.2 us after that (five corners, 30 samples): the grid runs from 2 us before VL3 to 6 us
*   after it (100 pulses of 80 ns), and the post refuses a fall outside it
    let t4s = 600e-6 + ($s_v0 - v4)/10000 + 1e-7 + 50e-6 + 1e-7 + 1e-7
    let tb = t4s + (v4 - vl3)/1000 - 2e-6
    set s_pbd = "$&tb"
    set s_pbn = 100
    let tq = tb - 20e-6
    set s_pqd = "$&tq"
    set s_pqn = 25
  end
  let run = $run + 1
  set run = "$&run"
end
.endc
.end
