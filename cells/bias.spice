* bias: the IP's bias reference.
* IBIAS: 5 uA flows into the pin and is sunk by a diode-connected NMOS; NB is that diode's gate
* voltage, filtered, and sets every NMOS current source (unit: w=2 l=2 per 5 uA).
* PB: one NB leg (5 uA) into a PMOS diode under VIN; sets every PMOS current source
* (unit: w=4 l=2 per 5 uA). Static draw from VIN: 5.2 uA (tt); the 5 uA of IBIAS comes from the pin.
.subckt bias VIN GND IBIAS NB PB
* MN0: the pin diode. w=2 l=2 is the NMOS unit: VGS 1.11 V at 5 uA (tt, 27 C; 1.17 V ss_cold,
* 1.03 V ff_hot), moderate inversion with VDSAT about 0.24 V, so a unit mirror saturates from a
* quarter volt above GND (a unit at 1 V of drain gives 5.0 uA at tt, 5.2 uA at 3.6 V).
XMN0 IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RNB/CNB: 46 kohm (325 ohm/sq, 142 squares) and 2 pF (1000 um^2 MIM), 1.7 MHz: keep the
* comparators' tail kicks off the pin and off each other.
* The gates on NB draw no DC current, so NB equals the diode's VGS.
XRNB IBIAS NB GND sky130_fd_pr__res_high_po_1p41 l=200
XCNB NB GND sky130_fd_pr__cap_mim_m3_1 w=20 l=50
* MN1: NB leg for the PMOS diode; one unit, 5 uA.
XMN1 PB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MP0: the PMOS diode. w=4 l=2 is the PMOS unit: VSG 1.37 V at 5.2 uA (tt, 27 C); a unit mirror
* with 1.5 V of VSD gives 5.3 uA. Body to VIN: it is the source.
XMP0 PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
