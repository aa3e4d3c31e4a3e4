.subckt bias VIN GND IBIAS NB PB

* NMOS UNIT, FROM THE PIN
* 5 uA flows into IBIAS; every NMOS current source is w=2 l=2 per 5 uA on NB.
* The gates on NB draw no DC current, so NB equals the diode's VGS.
XMN0 IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VGS 1.11 V at 5 uA (1.17 ss_cold, 1.03 ff_hot); VDSAT 0.24 V, so a mirror saturates a quarter volt above GND
XRNB IBIAS NB GND sky130_fd_pr__res_high_po_1p41 l=200 $ 46 kohm, 142 squares
XCNB NB GND sky130_fd_pr__cap_mim_m3_1 w=20 l=50 $ 2 pF: a 1.7 MHz pole keeps the comparators' tail kicks off the pin and off each other

* PMOS UNIT
* Every PMOS current source is w=4 l=2 per 5 uA on PB. The block draws 5.2 uA from VIN (tt).
XMN1 PB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NMOS unit, 5 uA into the PMOS diode
XMP0 PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VSG 1.37 V at 5.2 uA (tt); a mirror with 1.5 V of VSD gives 5.3 uA
.ends bias
