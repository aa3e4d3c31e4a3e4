`include "disciplines.vams"
`include "constants.vams"

// ldo: behavioural model of the regulator, pins as cells/ldo.spice. Continuous time only.
// Defaults are the typical corner (tt, 27 C, VIN 5 V); the `model` bench overwrites the
// process-dependent ones with its block extraction at each corner.

module ldo(VIN, GND, VOUT, VREF, IBIAS, FAULT);
inout VIN, GND, VOUT, VREF, IBIAS, FAULT;
electrical VIN, GND, VOUT, VREF, IBIAS, FAULT;
electrical x;      // error amplifier state: the loop pole
electrical sdo;    // dropout comparator state, +1 regulating, -1 dropout
electrical suv;    // undervoltage comparator state, +1 above the trip, -1 under it
electrical sot;    // over-temperature comparator state, +1 clear, -1 over the trip
electrical rel;    // FAULT pull-down drive with its release lag, 0 released, 1 pulled

// CORNER
parameter real res_corner = 0.0;          // kit resistor corner: -1 low, 0 typical, +1 high
parameter real pf = 1.0;                  // pass resistance process factor, 1 at tt

// REGULATION LOOP
parameter real vratio = 2.75;             // VOUT/VREF: the divider's FB tap at 4/11 (cells/divider.spice)
parameter real a_ea = 20.0;               // error amplifier DC gain, V/V: 5 mV of VOUT at 50 mA
parameter real r_ea = 1.0e6;              // ohm at the state node
parameter real c_ea = 200e-12;            // F: the dominant pole at 800 Hz, crossover a_ea times higher,
                                          // 16 kHz, under the output's Rpass*Cout pole (90 kHz)
parameter real xmax = 0.6;                // V, the drive's swing above the target: slews at 3 V/ms
parameter real vsmin = 2e-3;              // V, softness of the drive limit at VIN
parameter real g_aw = 1e-4;               // S, anti-windup: holds the drive within v_aw of VIN in dropout
parameter real v_aw = 10e-3;              // V

// PASS ELEMENT
parameter real rpass = 2.2584;            // ohm at 27 C, VIN 3.3 V, 50 mA, FB at dropout: `signoff sim ... model --corner tt` (rpass_ohm)
parameter real ptc1 = 1.615e-3;           // 1/K: model.bench --pass-tc at -40, 27, 125 C, tt, on the pass stage's
                                          // schematic of 6 um fingers, before it was drawn (not rerun)
parameter real ptc2 = -2.137e-6;          // 1/K^2: the same runs
parameter real ilim = 0.110993;           // A, output current limit at VIN 5 V, VOUT 3.0 V: `signoff sim ... ilimit --corner tt`

// SENSE AND STRING CURRENT
parameter real ksense = 0.993766e-3;      // ISNS/ILOAD, through 10 and 50 mA: `signoff sim ... model --corner tt`
parameter real isns0 = 16.36e-9;          // A, its offset at zero load: `signoff sim ... model --corner tt`
parameter real mirror = 0.199962;         // string share of ISNS: `signoff sim ... model --corner tt`
parameter real ifix = 2.22961e-6;         // A, fixed share: `signoff sim ... model --corner tt`

// THRESHOLD STRING: res_high_po UNITS, AS THE KIT MODELS THEM (models_resistors.spice,
// parameters_res_*.spice)
parameter real ru_w = 1.41;               // um, drawn width of the unit (res_high_po_1p41)
parameter real ru_l = 5.52;               // um, drawn length
parameter real n0 = 2.0;                  // units in R0
parameter real n1 = 10.0;                 // units in R1
parameter real rsh0 = 325.0;              // ohm/sq, body sheet resistance at the typical corner
parameter real drsh = 45.0;               // ohm/sq per unit of res_corner
parameter real rtc1 = 0.514e-3;           // 1/K, body, about rtnom
parameter real rtc2 = 0.122e-5;           // 1/K^2, body
parameter real rtnom = 30.0;              // C, the kit's tnom for the body
parameter real dl = 0.247;                // um, leff = l + dl
parameter real dw = -0.001;               // um, weff = w + dw
parameter real rhead0 = 345.8312;         // ohm/sq of the head, one head a unit, no temperature coefficient
parameter real dhead = 0.125;             // head's relative change per unit of res_corner
parameter real dwh = 0.1558;              // um, the head's width is weff + dwh, its length 1 um
parameter real ron_mp3 = 39.70;           // ohm, MP3 on across R0: `signoff sim ... model --corner tt`
parameter real rdiv = 8.24e5;             // ohm, divider at tt, 27 C: 61.875 units of 13.3 kohm (cells/divider.spice)

// DROPOUT COMPARATOR
parameter real vos_do = 0.1579e-3;        // V, falling trip of INP - VOUT: `signoff sim ... model --corner tt`
parameter real vhys_do = 0.2e-3;          // V, own hysteresis; the detector's, -0.03 mV (same run), is
                                          // under the least a latch needs
parameter real k_do = 1.5;                // positive feedback loop gain, > 1 for a latch
parameter real tau_do = 50e-9;            // s, state time constant
parameter real ksw = 10.0;                // MP3's gate swing over the state's: off to 1e-8 of on at |s| = 0.98

// UNDERVOLTAGE COMPARATOR
parameter real kuv = 0.385859;            // UVS/VOUT, the divider's UV tap (cells/divider.spice)
parameter real vos_uv = -0.28e-3;         // V, falling trip of UVS - VREF: uv bench, tt (94.219% of 3.3 V)
parameter real vhys_uv = 12.5e-3;         // V at UVS, rising over falling trip: uv_comparator, tt
parameter real k_uv = 1.5;                // positive feedback loop gain, as k_do
parameter real tau_uv = 50e-9;            // s, state time constant

// OVER-TEMPERATURE SENSOR
parameter real ot_trip = 154.32;          // C, rising trip: `signoff sim ... model --corner tt`, its otsense run
parameter real ot_hys = 13.60;            // C, rising trip less release: the same run
parameter real k_ot = 1.5;                // positive feedback loop gain, as k_do
parameter real tau_ot = 50e-9;            // s, state time constant

// FAULT OUTPUT AND SUPPLY
parameter real ron_fault = 1.3e3;         // ohm, R2 (1 kohm) plus MN4 on (0.3 kohm at VIN 3.0 V, ss_hot)
parameter real tau_set = 20e-9;           // s, FAULT falling after DO or UV
parameter real tau_rel = 15.9e-6;         // s, release lag: 11 us to half drive (fault_output; dip bench, tt)
parameter real iq = 66.9e-6;              // A from VIN at zero load: `signoff sim ... iq --corner tt` (70.95 uA) less the divider's 4.0 uA
parameter real rbias = 2.22e5;            // ohm, IBIAS pin: 1.11 V at 5 uA (bias cell, tt)

real ipos, q2, tc, dt, tf, rsh, weff, ru, r0, r1, rpt;
real vt, err, vdrv, vsrc, ilin, ipass, isns, istr;
real ddo, duv, gmp3, r0eff, vinp, u_do, u_uv, f, w, tau, sw;
real sdo_star, a_do, suv_star, a_uv, ivin;
real dot, u_ot, sot_star, a_ot;

analog function real softplus;
    input z;
    real z;
    // ln(1 + exp(z)), written so that exp never overflows
    if (z > 0.0)
        softplus = z + ln(1.0 + exp(-z));
    else
        softplus = ln(1.0 + exp(z));
endfunction

analog function real softmin;
    input a, b, s;
    real a, b, s;
    // min(a, b), rounded over s
    softmin = a - s * softplus((a - b) / s);
endfunction

analog begin
    // TEMPERATURE
    tc = $temperature - `P_CELSIUS0;                           // C
    dt = tc - 27.0;                                             // K from the pass reference

    // R0 AND R1 FROM THE KIT'S UNIT
    rsh = rsh0 + drsh * res_corner;                             // ohm/sq
    weff = ru_w + dw;                                           // um
    tf = 1.0 + rtc1 * (tc - rtnom) + rtc2 * (tc - rtnom) * (tc - rtnom);
    ru = rsh * (ru_l + dl) / weff * tf
         + rhead0 * (1.0 + dhead * res_corner) / (weff + dwh); // ohm, one unit
    r0 = n0 * ru;                                               // ohm
    r1 = n1 * ru;                                               // ohm

    // PASS ELEMENT
    rpt = rpass * pf * (1.0 + ptc1 * dt + ptc2 * dt * dt);      // ohm, the pass in dropout

    // REGULATION LOOP
    vt = V(VREF, GND) * vratio;                                 // V, target VOUT
    err = vt - V(VOUT, GND);                                    // V
    I(x, GND) <+ -(xmax / r_ea) * tanh(a_ea * err / xmax);      // amplifier, slews at xmax/(r_ea c_ea)
    I(x, GND) <+ V(x, GND) / r_ea;                              // gain a_ea
    I(x, GND) <+ c_ea * ddt(V(x, GND));                         // the loop pole
    vdrv = vt + V(x, GND);                                      // V the pass would set its source to
    I(x, GND) <+ g_aw * vsmin * softplus((vdrv - V(VIN, GND) - v_aw) / vsmin); // anti-windup
    vsrc = softmin(V(VIN, GND), vdrv, vsmin);                   // no higher than VIN: dropout
    ilin = (vsrc - V(VOUT, GND)) / rpt;                         // A, VOUT = VIN - I*Rpass in dropout
    // The current limit, (1 + (I/ilim)^8)^(-1/8), acts on sourcing only: reverse current (VOUT over
    // VIN) flows as through the PMOS in triode, and Newton then finds the operating point unaided.
    ipos = 0.5 * (ilin + sqrt(ilin * ilin + 1e-12));            // A, the sourcing part of it
    q2 = (ipos / ilim) * (ipos / ilim);
    ipass = ilin - ipos + ipos / pow(1.0 + q2 * q2 * q2 * q2, 0.125); // A, sourcing limited to ilim
    I(VIN, VOUT) <+ ipass;
    I(VOUT, GND) <+ V(VOUT, GND) / (rdiv * tf);                 // the divider, same resistor family

    // SENSE AND STRING CURRENT
    isns = ksense * ipass + isns0;                              // A
    istr = mirror * isns + ifix;                                // A, through R0 and R1

    // DROPOUT COMPARATOR: s = tanh(a*u + k*s), a latch for k > 1 whose turning points lie at
    // u = +-(k*s* - atanh(s*))/a with s* = sqrt(1 - 1/k); a is set from the hysteresis.
    sdo_star = sqrt(1.0 - 1.0 / k_do);
    a_do = 2.0 * (k_do * sdo_star - 0.5 * ln((1.0 + sdo_star) / (1.0 - sdo_star))) / vhys_do;
    ddo = 0.5 * (1.0 - V(sdo, GND));                            // DO, 1 = dropout
    gmp3 = 0.5 * (1.0 + tanh(ksw * V(sdo, GND))) / ron_mp3;     // S, MP3 on while regulating, rail to rail
    r0eff = r0 / (1.0 + r0 * gmp3);                             // ohm, R0 shunted by MP3
    vinp = V(VIN, GND) - istr * (r1 + r0eff);                   // V, comparator input
    u_do = vinp - V(VOUT, GND) - vos_do - 0.5 * vhys_do;        // V, centred on the hysteresis
    I(sdo, GND) <+ (V(sdo, GND) - tanh(a_do * u_do + k_do * V(sdo, GND))) * 1e-6;
    I(sdo, GND) <+ 1e-6 * tau_do * ddt(V(sdo, GND));

    // UNDERVOLTAGE COMPARATOR
    suv_star = sqrt(1.0 - 1.0 / k_uv);
    a_uv = 2.0 * (k_uv * suv_star - 0.5 * ln((1.0 + suv_star) / (1.0 - suv_star))) / vhys_uv;
    duv = 0.5 * (1.0 - V(suv, GND));                            // UV, 1 = undervoltage
    u_uv = kuv * V(VOUT, GND) - V(VREF, GND) - vos_uv - 0.5 * vhys_uv; // V at UVS
    I(suv, GND) <+ (V(suv, GND) - tanh(a_uv * u_uv + k_uv * V(suv, GND))) * 1e-6;
    I(suv, GND) <+ 1e-6 * tau_uv * ddt(V(suv, GND));

    // OVER-TEMPERATURE COMPARATOR: the same latch on the die's temperature, in C
    sot_star = sqrt(1.0 - 1.0 / k_ot);
    a_ot = 2.0 * (k_ot * sot_star - 0.5 * ln((1.0 + sot_star) / (1.0 - sot_star))) / ot_hys;
    dot = 0.5 * (1.0 - V(sot, GND));                            // OT, 1 = over the trip
    u_ot = ot_trip - 0.5 * ot_hys - tc;                         // C, centred on the hysteresis
    I(sot, GND) <+ (V(sot, GND) - tanh(a_ot * u_ot + k_ot * V(sot, GND))) * 1e-6;
    I(sot, GND) <+ 1e-6 * tau_ot * ddt(V(sot, GND));

    // FAULT: open drain, on for DO, UV or OT, released after a lag
    f = 1.0 - (1.0 - ddo) * (1.0 - duv) * (1.0 - dot);          // smooth OR
    w = 0.5 * (1.0 + tanh((f - V(rel, GND)) / 0.02));           // 1 while setting, 0 while releasing
    tau = w * tau_set + (1.0 - w) * tau_rel;                    // s
    I(rel, GND) <+ (V(rel, GND) - f) * 1e-6 / tau;              // first-order lag of time constant tau
    I(rel, GND) <+ 1e-6 * ddt(V(rel, GND));
    sw = 0.5 * (1.0 + tanh((V(rel, GND) - 0.5) / 0.05));        // open-drain gate
    I(FAULT, GND) <+ V(FAULT, GND) * (sw / ron_fault + 1e-12);

    // SUPPLY AND BIAS
    ivin = iq + isns + mirror * isns;                           // A, quiescent, sense and its string share
    I(VIN, GND) <+ ivin * tanh(V(VIN, GND) / 0.3);
    I(IBIAS, GND) <+ V(IBIAS, GND) / rbias;
end

endmodule
