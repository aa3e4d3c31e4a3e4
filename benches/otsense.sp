* otsense: the over-temperature sensor alone, with the bias cell and fault_output, VIN {vdd}

* PARAMETERS
* ot0: the state each run starts in (0: OT clear, 1: OT set); the control block sets it.
* only_hot: 1 runs the 125 C run alone (ot_at_125, the one figure its rows ask of a mismatch sample
* at the corner's VIN); 0 runs the whole bench. Vsel hands it to the control block.
.param esr=0.05 ot0=0 only_hot=0
Vsel SEL 0 {only_hot}
Rsel SEL 0 1meg

* SOURCES
* Vsen carries the sensor's own current from VIN; FAULT has the board's pull-up. No regulator here:
* the board's output capacitor sits on VOUT held at 3.3 V.
.include cells/bias.spice
.include cells/ot_sensor.spice
.include cells/fault_output.spice
.include benches/board.inc
Vin VIN 0 {vdd}
Vout VOUT 0 3.3
Vsen VIN VINS 0
Vref VREF 0 1.2
Ibias 0 IBIAS 5u
* IPT, the copy of the core's current for the reference check, into a resistor in place of the
* check's yardstick: 1.14 V at 27 C, as in the regulator. Its current is the sensor's, through Vsen.
* A resistor, not a source: a source on this node stalls the transient at tt, 162 C.
Ript IPT 0 1.5meg

* STEP CONTROL
* A charge tolerance ten times ngspice's default of 1e-14 C: at the default, once OT has set, the
* step control rejects every step on the sensor's smallest charges and the run makes no headway
* (slow transistors, low resistors, 167.5 C); at 1e-13 C the steps are accepted, and the trip and
* release are those of a run with a 1e12 ohm shunt on every node instead.
.option chgtol=1e-13

* DUT
Xbias VIN 0 IBIAS NB PB bias
Xdut VINS 0 VREF NB PB OT IPT ot_sensor
Xfo VIN 0 0 0 OT FAULT fault_output

* STARTING STATE
* The comparator's output, the NOR's output X (which drives the hysteresis switch) and OT, held
* during the operating point and released at the transient. Clear: OUT at 0.6 V, its low level, a
* little above the pair's tail (0.1 to 0.5 V), so that the operating point does not drive the pair
* backwards (OUT at 0 V pulled the tail down and the first microseconds set OT at any temperature
* above the release); X at VIN. Set: OUT and OT at VIN, X at 0 V. X must be held too: left free,
* the operating point at ss and VIN 5.5 V put it low under OT held at 0 V, with RTH in the string,
* and OT set within 0.2 us of the release at 145 C, under the trip.
.ic v(xdut.out)={ot0*vdd + (1 - ot0)*0.6} v(ot)={ot0*vdd} v(xdut.x)={(1 - ot0)*vdd}

* CONTROL
* ngspice has one temperature a run: each run sets it, starts in the state under test and lasts
* 100 us in steps of at most 0.5 us, the delay run's of 50 ns (one 50 us step once let OT and FAULT
* both move inside it); OT at the run's end says on which side of the threshold the temperature lies.
* Rising trip: started clear, bisected between 100 and 190 C, eight halvings (0.35 C). Release:
* started set, between 60 C and the highest temperature that left OT clear, eight halvings. Then
* iq (27 C, clear), 125 C (clear) and the delay run, 2 C above the rising bracket, started clear.
* Each run writes its own raw file and its temperature and starting state (runNAME_meta.txt);
* measure/otsense.py checks every run and makes the figures from them, not from this block.
* Every run is bounded by a count of time points, maxpts, two and a half times the most that a run
* takes at the five corners (2,020, the delay run's): a run whose steps collapse stops there, short
* of 100 us, and the post refuses it.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set maxpts = 5000
save v(vin) v(ot) v(xdut.out) v(xdut.x) v(fault) i(vsen) v(vref) v(xdut.vp)
let only_hot = @vsel[dc]
wrdata otsense_scope_meta.txt only_hot
if only_hot < 0.5

* RISING TRIP
set lo = 100
set hi = 190
set k = 0
while $k < 10
  if $k = 0
    set tc = $lo
  end
  if $k = 1
    set tc = $hi
  end
  if $k > 1
    let tn = ($lo + $hi) / 2
    set tc = "$&tn"
  end
  destroy all
  alterparam ot0=0
  reset
  option temp=$tc
  stop after $maxpts
  tran 0.05u 100u 0 0.5u
  delete all
  write otsense_rise{$k}.raw v(vin) v(ot) v(xdut.out) v(xdut.x) v(fault) i(vsen)
  let up = v(ot)[length(v(ot)) - 1] gt v(vin)[0] / 2
  if $k > 1
    if up
      set hi = $tc
    else
      set lo = $tc
    end
  end
  setplot new
  let temp_c = $tc
  let ot_start = 0
  let tstop_s = 100u
  let max_points = $maxpts
  wrdata otsense_rise{$k}_meta.txt temp_c ot_start tstop_s max_points
  let kn = $k + 1
  set k = "$&kn"
end
set trip_lo = $lo
set trip_hi = $hi

* RELEASE
set lo = 60
set hi = $trip_lo
set k = 0
while $k < 10
  if $k = 0
    set tc = $lo
  end
  if $k = 1
    set tc = $hi
  end
  if $k > 1
    let tn = ($lo + $hi) / 2
    set tc = "$&tn"
  end
  destroy all
  alterparam ot0=1
  reset
  option temp=$tc
  stop after $maxpts
  tran 0.05u 100u 0 0.5u
  delete all
  write otsense_fall{$k}.raw v(vin) v(ot) v(xdut.out) v(xdut.x) v(fault) i(vsen)
  let up = v(ot)[length(v(ot)) - 1] gt v(vin)[0] / 2
  if $k > 1
    if up
      set hi = $tc
    else
      set lo = $tc
    end
  end
  setplot new
  let temp_c = $tc
  let ot_start = 1
  let tstop_s = 100u
  let max_points = $maxpts
  wrdata otsense_fall{$k}_meta.txt temp_c ot_start tstop_s max_points
  let kn = $k + 1
  set k = "$&kn"
end

* CURRENT, 125 C AND DELAY
* iq at 27 C and the 125 C run start clear; the delay run starts clear 2 C above the bracket.
let td = $trip_hi + 2
set tdelay = "$&td"
set k = 0
set kend = 3
else
* the 125 C run alone
set k = 1
set kend = 2
end
while $k < $kend
  if $k = 0
    set tc = 27
    set run = iq
    set tmx = 0.5u
  end
  if $k = 1
    set tc = 125
    set run = hot
    set tmx = 0.5u
  end
  if $k = 2
    set tc = $tdelay
    set run = delay
    set tmx = 0.05u
  end
  destroy all
  alterparam ot0=0
  reset
  option temp=$tc
  stop after $maxpts
  tran 0.05u 100u 0 $tmx
  delete all
* the last three runs also keep the comparator's inputs, VREF and VP: at 125 C their difference
* is the margin to the trip
  write otsense_{$run}.raw v(vin) v(ot) v(xdut.out) v(xdut.x) v(fault) i(vsen) v(vref) v(xdut.vp)
  setplot new
  let temp_c = $tc
  let ot_start = 0
  let tstop_s = 100u
  let max_points = $maxpts
  wrdata otsense_{$run}_meta.txt temp_c ot_start tstop_s max_points
  let kn = $k + 1
  set k = "$&kn"
end
.endc
.end
