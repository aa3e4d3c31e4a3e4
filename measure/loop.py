"""loop bench: phase margin of the loop gain T at FB by double injection, with crossover and gain
margin.

The two AC runs count only if each one's own operating point (loop_opv.txt, loop_opi.txt) is the
regulated one: VOUT within 1% of 3.3 V, EAO off its rails, and the current-limit clamp off (its
sense node L within CLAMP_OFF_V of VIN, where the clamp's output device MCL has no gate drive).
"""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, load_raw, main, read_meta

VNOM = 3.3
RAIL_MARGIN = 0.3  # EAO must sit this far inside GND..VIN
CLAMP_OFF_V = 0.5  # VIN - L under this: MCL's gate drive is far under its threshold


def check_op(op: dict, path: Path) -> None:
    try:
        vin, vout, eao, clamp_l = (op[k] for k in ("op_vin", "op_vout", "op_eao", "op_clamp_l"))
    except KeyError as exc:
        raise MeasureError(f"{path}: operating point lacks {exc} (figure pm_deg)") from exc
    if abs(vout - VNOM) > 0.01 * VNOM:
        raise MeasureError(f"{path}: operating point VOUT {vout:.4g} V is not within 1% of 3.3 V "
                           "(figure pm_deg)")
    if not (RAIL_MARGIN < eao < vin - RAIL_MARGIN):
        raise MeasureError(f"{path}: operating point EAO {eao:.4g} V is on a rail (figure pm_deg)")
    if vin - clamp_l > CLAMP_OFF_V:
        raise MeasureError(f"{path}: operating point has the current-limit clamp on (L {clamp_l:.4g} V "
                           f"against VIN {vin:.4g} V) (figure pm_deg)")


def double_injection(tv: np.ndarray, ti: np.ndarray) -> np.ndarray:
    """Middlebrook's double injection: the loop gain at a break from its voltage loop gain Tv and its
    current loop gain Ti, both taken at the same point, T = (Tv*Ti - 1) / (Tv + Ti + 2). For a loop
    of gain A whose driving side has the impedance Zo and whose load has Zi, Tv = A + Zo/Zi and
    Ti = (A + 1) Zi/Zo, and the two give T = A Zi/(Zi + Zo), both sides loaded as in the closed
    loop."""
    return (tv * ti - 1) / (tv + ti + 2)


def injected_loop_gain(run: Path, stem: str, drive: str, load: str, source: str,
                       figure: str = "pm_deg") -> tuple[np.ndarray, np.ndarray]:
    """(frequency, T) from a deck's two AC runs at a break: a series voltage source SOURCE from the
    driving node DRIVE to the loaded node LOAD (its + on LOAD), and a shunt current source of 1 A
    into LOAD. STEM_acv.raw, with the voltage source at AC 1, holds v(DRIVE) and v(LOAD): Tv =
    -v(DRIVE)/v(LOAD). STEM_aci.raw, with the current source at AC 1, holds i(SOURCE), which ngspice
    counts from + to -, so DRIVE feeds LOAD with i_d = -i(SOURCE) and LOAD takes i_d + 1: Ti =
    -i_d/(i_d + 1)."""
    acv, aci = run / f"{stem}_acv.raw", run / f"{stem}_aci.raw"
    v = load_raw(acv, ["frequency", f"v({drive})", f"v({load})"], figure)
    i = load_raw(aci, ["frequency", f"i({source})"], figure)
    freq = np.real(v["frequency"])
    if len(freq) != len(i["frequency"]) or not np.allclose(freq, np.real(i["frequency"]), rtol=1e-9):
        raise MeasureError(f"{aci}: its frequencies are not those of {acv} (figure {figure})")
    tv = -v[f"v({drive})"] / v[f"v({load})"]
    i_d = -i[f"i({source})"]
    return freq, double_injection(tv, -i_d / (i_d + 1))


def margins(freq: np.ndarray, t: np.ndarray, path: Path) -> dict[str, float]:
    """Phase margin at the first fall of |T| through 1; gain margin where the phase reaches -180."""
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] <= 1:
        raise MeasureError(f"{path}: loop gain {mag[0]:.3g} at {freq[0]:.3g} Hz is not above 1 "
                           "(figure pm_deg)")
    # phase is taken from DC, where T is real and positive
    if abs(phase[0]) > 60:
        phase = phase - 360 * np.round(phase[0] / 360)
        if abs(phase[0]) > 60:
            raise MeasureError(f"{path}: loop gain at {freq[0]:.3g} Hz has phase {phase[0]:.1f} "
                               "deg: the loop is not negative feedback (figure pm_deg)")
    below = np.nonzero(mag <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"{path}: |T| never falls to 1 below {freq[-1]:.3g} Hz (figure pm_deg)")
    i = below[0]
    lm = np.log10(mag[i - 1:i + 1])
    frac = (0 - lm[0]) / (lm[1] - lm[0])
    lf = np.log10(freq[i - 1:i + 1])
    fc = 10 ** (lf[0] + frac * (lf[1] - lf[0]))
    pc = phase[i - 1] + frac * (phase[i] - phase[i - 1])
    out = {"pm_deg": 180.0 + pc, "crossover_khz": fc / 1e3, "dc_gain_db": 20 * np.log10(mag[0])}
    under = np.nonzero(phase <= -180)[0]
    if len(under):
        j = under[0]
        gm = -20 * np.log10(mag[j])
        out["gain_margin_db"] = gm
    return out


def measure(run: Path) -> dict[str, float]:
    for op_path in (run / "loop_opv.txt", run / "loop_opi.txt"):
        check_op(read_meta(op_path, "pm_deg"), op_path)
    freq, t = injected_loop_gain(run, "loop", "fbd", "fba", "vinj")
    return margins(freq, t, run / "loop_aci.raw")


if __name__ == "__main__":
    main(measure)
