"""python3 -m sizing: print the main sizes from the sizing equations."""
from sizing import equations as eq


def main() -> None:
    p = eq.pass_device()
    print("pass device (Ron <= 4 ohm at ss_hot, GATE at its 1.8 V budget, VIN 3.4 V)")
    print(f"  one {p['finger_w']:g} um finger: {p['ron_finger_ohm']:.0f} ohm; fingers needed {p['fingers_needed']:.0f}"
          f" -> nf = {p['nf']}, w = {p['w']:.0f} um, l = {p['l']}; replica w = {p['replica_w']:g} um"
          f" in {p['replica_fingers']} fingers")
    d = eq.detector()
    print("dropout detector")
    print(f"  m = {d['m']} (MN1 {d['mn1_units']} units, MN2 {d['mn2_units']}); Ifix = {d['ifix_a'] * 1e6:.2f} uA")
    print("  unit resistor: " + ", ".join(f"{c} {r:.0f} ohm" for c, r in d["unit_ohm"].items()))
    print(f"  R0 = {d['r0_units']} units (R0*m = 620 ohm); hysteresis at tt: "
          + ", ".join(f"{k} {v:.1f} mV" for k, v in d["hyst_mv_tt"].items()))
    print(f"  R1 = {d['r1_units']} units: VL/dropout >= {eq.RATIO_MIN} at 50 mA, worst corner {d['worst_corner']}; "
          + ", ".join(f"{c} {r:.2f}" for c, r in d["ratio_50ma"].items()))
    v = eq.divider()
    print("divider")
    print(f"  UV trip {v['uv_trip_v']:.4f} V ({v['uv_trip_pct']:.2f}% of 3.3 V)")
    print(f"  OTA standing error at 25 mA {v['ota_error_25ma_mv']:+.2f} mV -> FB at vernier node "
          f"{v['fb_tap']} (ratio {v['fb_ratio']:.6f})")
    c = eq.current_limit()
    print("current limit")
    print(f"  copy ratio aim {c['copy_ratio_aim']:.3f}: {c['series_units']} series units against a "
          f"{c['diode_units']}-unit diode; ideal limit {c['ilim_ideal_a'] * 1e3:.0f} mA, "
          f"with the stack's gain {c['ilim_expected_a'] * 1e3:.0f} mA")


if __name__ == "__main__":
    main()
