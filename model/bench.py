"""The `model` bench: the Verilog-A model against the transistors at one corner.

In $SIGNOFF_DIR it compiles model/ldo.va, extracts the model's corner parameters from block decks
(the kit's unit resistor, the detector's string and trip, the pass stage's sense ratio, and its
resistance with the error amplifier driving it as at the dropout point; the over-temperature
sensor's trip and hysteresis from the otsense bench's deck, the sensor alone), then runs the flag bench's
deck at 50 mA on the model and on the transistors and prints vl_error_pct with the two VLs and
every parameter. The parameters come from the blocks, never from the assembled regulator, so that
an assembly that does not behave as its blocks say shows as an error here.

    python3 -m model.bench              the bench, from the signoff environment
    python3 -m model.bench --pass-tc    rpass, ptc1, ptc2 at tt from -40, 27 and 125 C (the model's defaults)
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import flag, otsense
from measure.common import FALLBACK, MeasureError, check_dc_points, emit
from model import extract

ROOT = Path(__file__).resolve().parents[1]
VA = ROOT / "model" / "ldo.va"
ILOAD = 0.05
ISNS_STEP = 50e-6
VDS_PASS = 3.3      # VIN for the pass resistance: where the flag bench reads dropout at 50 mA
FB_DROPOUT = 3.2 * 4 / 11   # V, FB with VOUT 100 mV under 3.3 V (the divider's FB tap is 4/11)
VOUT_DET = 3.3
TRIP_WINDOW = 0.02   # V either side of the string's VL and VH: room for the comparator's offset

CONTROL = """.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
{body}
.endc
.end
"""

UNIT_DECK = """* model extraction: one unit of R0 and R1 from the kit, 1 V across
.include {header}

* DUT
XRU A 0 0 {cell} l={l}
Vu A 0 1

""" + CONTROL.replace("{body}", """op
let ru = -v(a)/i(vu)
wrdata unit.txt ru""")

STRING_DECK = """* model extraction: the detector's string current, fixed share and mirror
* VIN 3.5 V, VOUT 0.4 V under it: DO = 0 and MP3 on, INP near 3.31 V as at the flag's VL.
.include {header}
.include {netlist}

* SOURCES
Vin VIN 0 3.5
Vout VOUT 0 3.1
Ibias 0 IBIAS 5u
Isns VIN ISNS 0

* DUT
Xbias VIN 0 IBIAS NB PB bias
Xdet VIN 0 VOUT ISNS PB DO dropout_detector

""" + CONTROL.replace("{body}", """op
let dn1 = v(vin) - v(xdet.n1)
let d1 = v(xdet.n1) - v(xdet.inp)
let vdo = v(do)
wrdata string0.txt dn1 d1 vdo
alter isns dc = {isns1}
op
let dn1 = v(vin) - v(xdet.n1)
let d1 = v(xdet.n1) - v(xdet.inp)
let vdo = v(do)
wrdata string1.txt dn1 d1 vdo""")

SENSE_DECK = """* model extraction: sense ratio, pass_stage with sense_hold holding DR at VOUT
* A bench amplifier sets GATE so that the pass carries ILOAD with VIN - VOUT = {vds} V, the string's
* VL at this load; ISNS flows into 1.1 V, the detector diode's level.
.include {header}
.include {netlist}

* SOURCES
Evin VIN VX VOUT 0 1
Vds VX 0 {vds}
Eg GATE 0 VOUT VSET 300
Vset VSET 0 3.292
Ibias 0 IBIAS 5u
Vsn ISNS 0 1.1
Iload VOUT 0 {iload}

* DUT
Xbias VIN 0 IBIAS NB PB bias
Xpass VIN 0 GATE VOUT Y DR ISNS K X pass_stage
Xhold VIN 0 VOUT DR NB Y sense_hold

""" + CONTROL.replace("{body}", """op
let isns = i(vsn)
let vout = v(vout)
let vdsr = v(vin) - v(vout)
wrdata {out} isns vout vdsr""")

PASS_DECK = """* model extraction: pass resistance, the error amplifier driving the pass as in dropout
* FB at {fb} V; VIN {vin} V, 50 mA drawn from VOUT. FB at 1.1636 V is the amplifier's input with VOUT
* 100 mV under 3.3 V, where dropout is defined; FB at 0 V gives GATE's lowest level of all.
.include {header}
.include {netlist}

* SOURCES
Vin VIN 0 {vin}
Vref VREF 0 1.2
Vfb FB 0 {fb}
Ibias 0 IBIAS 5u
Vsn ISNS 0 1.1
Iload VOUT 0 {iload}

* DUT
Xbias VIN 0 IBIAS NB PB bias
Xea VIN 0 VREF FB NB PB EAO GATE X VOUT error_amp
Xpass VIN 0 GATE VOUT Y DR ISNS K X pass_stage
Xhold VIN 0 VOUT DR NB Y sense_hold

""" + CONTROL.replace("{body}", """op
let rpass = (v(vin) - v(vout))/({iload} + i(vsn))
let vgate = v(gate)
wrdata {out} rpass vgate""")

TRIP_DECK = """* model extraction: the detector's static trips VL and VH at the 50 mA sense current
* VOUT held at 3.3 V; VIN falls through a 40 mV window around the string's VL and rises through
* one around its VH, at 50 and then 12.5 V/s (1 V/ms between); the post extrapolates to zero rate
* as the flag bench does. ISNS comes through the replica's output impedance, as in the detector bench.
.include {header}
.include {netlist}

* PARAMETERS
.param isns={isns} rsrc=30Meg csrc=0.3p
.param pv0=4.0 pva=3.6 pvb=3.5 pvc=3.4 pvd=3.6
.param pt1=50u pt2=100u pt3=200u pt4=300u pt5=400u pt6=500u pt7=600u

* SOURCES
Vin VIN 0 PWL(0 {{pv0}} {{pt1}} {{pv0}} {{pt2}} {{pva}} {{pt3}} {{pvb}} {{pt4}} {{pvc}} {{pt5}} {{pvd}}
+ {{pt6}} {{pv0}} {{pt7}} {{pv0}})
Vout VOUT 0 {vout}
Ibias 0 IBIAS 5u
Isns VOUT ISNS {{isns}}
Rsrc VOUT ISNS {{rsrc}}
Csrc VOUT ISNS {{csrc}}

* DUT
Xbias VIN 0 IBIAS NB PB bias
Xdet VIN 0 VOUT ISNS PB DO dropout_detector

""" + CONTROL.replace("{body}", """save v(vin) v(vout) v(do)
set s_rs = 50
set run = 1
while $run <= 2
  setplot new
  let rf = 1000
  let rate = $s_rs
  let v0 = 4.0
  let va = {vla}
  let vb = {vlb}
  let vc = {vhc}
  let vd = {vhd}
  let t1 = 50e-6
  let t2 = t1 + (v0 - va)/rf
  let t3 = t2 + (va - vb)/rate
  let t4 = t3 + (vc - vb)/rf + 50e-6
  let t5 = t4 + (vd - vc)/rate
  let t6 = t5 + (v0 - vd)/rf
  let t7 = t6 + 20e-6
* the run goes on 20 us past VIN's return; the post needs 10 us of it (times print to 6 digits)
  let tstop_s = t6 + 10e-6
  let tmax = 1e-5/rate
  alterparam pva = $&va
  alterparam pvb = $&vb
  alterparam pvc = $&vc
  alterparam pvd = $&vd
  alterparam pt2 = $&t2
  alterparam pt3 = $&t3
  alterparam pt4 = $&t4
  alterparam pt5 = $&t5
  alterparam pt6 = $&t6
  alterparam pt7 = $&t7
  reset
  wrdata trip_meta{{$run}}.txt tstop_s rate t2 t3 t4 t5
  tran 1u $&t7 0 $&tmax
  write trip_run{{$run}}.raw v(vin) v(vout) v(do)
  set s_rs = 12.5
  let run = $run + 1
  set run = "$&run"
end""")

MODEL_SUBCKT = """* the model in the ldo's pins
.subckt ldo VIN GND VOUT VREF IBIAS FAULT
N1 VIN GND VOUT VREF IBIAS FAULT ldo_va
.ends ldo
{card}
"""


class BenchError(MeasureError):
    """A simulation of the bench failed."""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run the bench through signoff, or set it")
    return value


def ngspice(deck: str, folder: Path, name: str) -> None:
    """Write and run one deck in its folder; an ngspice error, a non-zero exit or an operating point
    from ngspice's transient fallback is an error. Its output is line-buffered, so that the
    fallback's note on stderr lands in the log beside the analysis it belongs to."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=fh, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if FALLBACK in text:
        check_dc_points(log, folder / f"{name}.sp")
    bad = [ln for ln in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|\berror\s*:|singular matrix|timestep too small|"
                     r"no such vector|could not find", ln, re.I)]
    if rc != 0 or bad:
        first = bad[0] if bad else f"exit status {rc}"
        raise BenchError(f"{folder / name}.sp: ngspice failed: {first.strip()} (see {log})")
    check_dc_points(log, folder / f"{name}.sp")


def compile_model(folder: Path) -> Path:
    osdi = folder / "ldo.osdi"
    res = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if res.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {VA}: {res.stdout[-400:]} {res.stderr[-400:]}")
    return osdi


def read_trip(folder: Path) -> tuple[float, float]:
    """Static VL and VH of the detector alone, in VIN - VOUT, from the two trip runs."""
    from measure.common import first_crossing, load_tran, read_meta, value_at

    out = []
    for k in (1, 2):
        meta = read_meta(folder / f"trip_meta{k}.txt", "vos_do")
        raw = folder / f"trip_run{k}.raw"
        d = load_tran(raw, ["v(vin)", "v(vout)", "v(do)"], meta["tstop_s"], "vos_do")
        t, vin, vout, vdo = d["time"], d["v(vin)"], d["v(vout)"], d["v(do)"]
        level = vdo - 0.5 * vin
        if level[0] > 0:
            raise BenchError(f"{raw}: DO starts high (figure vos_do)")
        tl = first_crossing(t, level, 0.0, "rise", raw, "vos_do", after=meta["t2"], before=meta["t3"])
        th = first_crossing(t, level, 0.0, "fall", raw, "vos_do", after=meta["t4"], before=meta["t5"])
        out.append((meta["rate"], value_at(t, vin - vout, tl), value_at(t, vin - vout, th)))
    (r1, vl1, vh1), (r2, vl2, vh2) = out
    return flag.static(vl1, vl2, r1, r2), flag.static(vh1, vh2, r1, r2)


def extract_corner(work: Path, header: str, netlist: str, temp_c: float,
                   vdd: float) -> tuple[dict[str, float], dict[str, float]]:
    """Every model parameter of this corner from the block decks; also the figures behind them."""
    unit = extract.UNIT
    ngspice(UNIT_DECK.format(header=header, cell=unit["cell"], l=unit["l"]), work, "unit")
    ru = extract.figures(work / "unit.txt", ["ru"], "res_corner")["ru"]
    rc = extract.res_corner(ru, temp_c)

    ngspice(STRING_DECK.format(header=header, netlist=netlist, isns1=f"{ISNS_STEP:g}"), work, "string")
    names = ["dn1", "d1", "vdo"]
    p0 = extract.figures(work / "string0.txt", names, "ifix")
    p1 = extract.figures(work / "string1.txt", names, "mirror")
    st = extract.string(p0, p1, ISNS_STEP, ru)

    r1 = unit["n1"] * ru
    r0par = unit["n0"] * ru * st["ron_mp3"] / (unit["n0"] * ru + st["ron_mp3"])
    sense_pts = {}
    for iload in (0.01, ILOAD):
        vds = (st["mirror"] * iload / 1000 + st["ifix"]) * (r1 + r0par)
        out = f"sense_{int(round(iload * 1000))}ma.txt"
        ngspice(SENSE_DECK.format(header=header, netlist=netlist, vds=f"{vds:.6f}", iload=iload,
                                  out=out), work, f"sense_{int(round(iload * 1000))}ma")
        sense_pts[iload] = extract.figures(work / out, ["isns", "vout", "vdsr"], "ksense")["isns"]
    se = extract.sense(sense_pts[0.01], 0.01, sense_pts[ILOAD], ILOAD)

    ngspice(pass_deck(header, netlist, FB_DROPOUT, "pass.txt"), work, "pass")
    pp = extract.figures(work / "pass.txt", ["rpass", "vgate"], "pf")
    ngspice(pass_deck(header, netlist, 0.0, "pass_floor.txt"), work, "pass_floor")
    pfl = extract.figures(work / "pass_floor.txt", ["rpass", "vgate"], "rpass_floor")
    pf = extract.pass_factor(pp["rpass"], temp_c)

    isns50 = se["ksense"] * ILOAD + se["isns0"]
    istr = st["mirror"] * isns50 + st["ifix"]
    vle = istr * (r1 + r0par)
    vhe = istr * (r1 + unit["n0"] * ru)
    w = TRIP_WINDOW
    deck = TRIP_DECK.format(header=header, netlist=netlist, isns=f"{isns50:.6e}", vout=VOUT_DET,
                            vla=f"{VOUT_DET + vle + w:.6f}", vlb=f"{VOUT_DET + vle - w:.6f}",
                            vhc=f"{VOUT_DET + vhe - w:.6f}", vhd=f"{VOUT_DET + vhe + w:.6f}")
    ngspice(deck, work, "trip")
    vl_det, vh_det = read_trip(work)
    cmp = extract.comparator(vl_det, vh_det, istr, ru, st["ron_mp3"])

    ngspice(otsense_deck(header, netlist, vdd), work / "otsense", "otsense")
    ot = otsense.measure(work / "otsense")

    params = {"res_corner": rc, "pf": pf, "ksense": se["ksense"], "isns0": se["isns0"],
              "mirror": st["mirror"], "ifix": st["ifix"], "ron_mp3": st["ron_mp3"],
              "vos_do": cmp["vos_do"], "vhys_do": max(cmp["own_hyst"], extract.VHYS_MIN),
              "ot_trip": ot["trip_c"], "ot_hys": ot["hyst_c"]}
    shown = {"ru_ohm": ru, "rpass_ohm": pp["rpass"], "vgate_v": pp["vgate"],
             "rpass_floor_ohm": pfl["rpass"], "vgate_floor_v": pfl["vgate"],
             "ksense_10ma": se["ksense_10ma"], "ksense_50ma": se["ksense_50ma"],
             "istr_50ma_ua": 1e6 * istr, "det_vl_mv": 1e3 * vl_det, "det_vh_mv": 1e3 * vh_det,
             "cmp_own_hyst_mv": 1e3 * cmp["own_hyst"]}
    return params, shown


def otsense_deck(header: str, netlist: str, vdd: float) -> str:
    """benches/otsense.sp on the sign-off's netlist: the sensor alone, with the bias cell and
    fault_output, its temperature stepped by the deck itself."""
    body = (ROOT / "benches" / "otsense.sp").read_text()
    cells = [".include cells/bias.spice", ".include cells/ot_sensor.spice",
             ".include cells/fault_output.spice"]
    if any(c not in body for c in cells) or ".include benches/board.inc" not in body:
        raise BenchError("benches/otsense.sp no longer includes its cells and benches/board.inc")
    for c in cells[1:]:
        body = body.replace(c + "\n", "")
    body = body.replace(cells[0], f".param vdd={vdd:g}\n.include {header}\n.include {netlist}")
    return body.replace(".include benches/board.inc",
                        f".include {(ROOT / 'benches' / 'board.inc').resolve()}")


def pass_deck(header, netlist, fb: float, out: str) -> str:
    return PASS_DECK.format(header=header, netlist=netlist, vin=VDS_PASS, iload=ILOAD,
                            fb=f"{fb:.6f}", out=out)


def flag_deck(body: str, top: str, iload: float = ILOAD) -> str:
    """benches/flag.sp at the load iload with its ldo from `top` (the model or the cells)."""
    harness = (ROOT / "benches" / "harness.inc").resolve()
    if ".include cells/ldo.spice" not in body or ".include benches/harness.inc" not in body:
        raise BenchError("benches/flag.sp no longer includes cells/ldo.spice and benches/harness.inc")
    body = body.replace(".include cells/ldo.spice", top)
    body = body.replace(".include benches/harness.inc", f".include {harness}")
    new, n = re.subn(r"^(\.param esr=\S+) iload=\S+", rf"\1 iload={iload:.6g}", body, flags=re.M)
    if n != 1:
        raise BenchError("benches/flag.sp: its `.param esr=... iload=...` line was not found")
    return new


def run_flag(deck: str, folder: Path) -> dict[str, float]:
    ngspice(deck, folder, "flag")
    return flag.measure(folder)


def bench() -> dict[str, float]:
    work = Path(env("SIGNOFF_DIR"))
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    temp_c = float(env("SIGNOFF_TEMP"))
    vdd = float(env("SIGNOFF_VDD"))
    for p in (header, netlist):
        if not p.is_file():
            raise BenchError(f"{p}: no such file")
    osdi = compile_model(work)
    params, shown = extract_corner(work / "extract", str(header), str(netlist), temp_c, vdd)

    body = (ROOT / "benches" / "flag.sp").read_text()
    card = extract.model_card("ldo_va", params)
    top = (f".temp {temp_c:g}\n.param vdd={vdd:g}\n" + MODEL_SUBCKT.format(card=card))
    mdeck = flag_deck(body, top).replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    m = run_flag(mdeck, work / "flag_model")
    tdeck = flag_deck(body, f".include {header}\n.include {netlist}\n.include {ROOT / 'cells' / 'ldo.spice'}")
    t = run_flag(tdeck, work / "flag_transistors")

    out = {"vl_error_pct": extract.error_pct(m["vl_mv"], t["vl_mv"]),
           "vl_model_mv": m["vl_mv"], "vl_transistors_mv": t["vl_mv"],
           "vh_model_mv": m["vh_mv"], "vh_transistors_mv": t["vh_mv"],
           "dropout_model_mv": m["dropout_mv"], "dropout_transistors_mv": t["dropout_mv"]}
    out.update(params)
    out.update(shown)
    return out


def pass_tc() -> dict[str, float]:
    """The pass resistance at tt over temperature: the model's defaults rpass, ptc1, ptc2."""
    work = Path(env("SIGNOFF_DIR"))
    header = Path(env("SIGNOFF_HEADER")).read_text()
    netlist = env("SIGNOFF_NETLIST")
    points = []
    for temp in (-40.0, 27.0, 125.0):
        folder = work / f"pass_{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        h = folder / "header.spice"
        h.write_text(re.sub(r"^\.temp .*$", f".temp {temp:g}", header, flags=re.M))
        ngspice(pass_deck(h, netlist, FB_DROPOUT, "pass.txt"), folder, "pass")
        points.append((temp, extract.figures(folder / "pass.txt", ["rpass"], "ptc1")["rpass"]))
    return extract.pass_tc(points)


def main() -> None:
    try:
        figures = pass_tc() if "--pass-tc" in sys.argv[1:] else bench()
        for name, value in figures.items():
            emit(name, value)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
