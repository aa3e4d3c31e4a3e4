.subckt uv_comparator VIN GND UVS VREF NB YS UV

* INPUT PAIR, UVS AGAINST VREF
* UV = 1 (VIN) when UVS < VREF. OUT, MN2's drain, is high when UVS > VREF.
* W/L 24 for weak inversion: a low VGS leaves the tail 0.35 V at VREF = 1.2 V (0.23 V ss_cold),
* and a high gm keeps the hysteresis small.
XMN1 N1 UVS TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 96 um^2: 1.2 mV sigma, the larger part of the offset budget
XMN2 OUT VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMNT TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NMOS unit: 4.7 uA at its 0.35 V of drain, the block's draw with UV = 0

* MIRROR LOAD
* Long, so it runs in strong inversion with a fifth of the pair's gm: its 12 mV*um mismatch over
* 32 um^2 is the smaller offset share.
XMP1 N1 N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT INVERTER
* Its switching point (3.19 V tt, 3.74 V ff_hot) sits a little under OUT's balance level, one
* mirror VSG under VIN, so the falling trip lands on UVS = VREF within 1 mV over the corners.
XMP3 UV OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=1: no leakage with OUT high
XMN3 UV OUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak and long: 5 nA with OUT low at the tail level, ff_hot

* HYSTERESIS
* While UV = 1, MNS closes the foot of the stack, and OUT rises again only when the mirror's
* surplus I(MN1) - I(MN2) exceeds IH: the rising trip sits IH/gm above VREF (12.5 mV at UVS, 1.0%
* of the trip, tt); the falling trip, with the switch open, sits at VREF. The feedback is positive,
* so the edge snaps.
* The switch is at the stack's foot, not at OUT: open, the stack holds its drain under 0.6 V, so its
* leakage does not load OUT near VIN when hot.
XMNH7 OUT NB H6 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven NB units in series: IH about 0.6 uA, 1.0% at tt (0.8% cold, 1.4% hot, as the thermal voltage)
XMNH6 H6 NB H5 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH5 H5 NB H4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH4 H4 NB H3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH3 H3 NB H2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH2 H2 NB H1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH1 H1 NB HS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS HS UV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size: only on (VGS = VIN) or off (VDS under 0.6 V)

* REFERENCE CHECK
* UV rises too when VREF is lost or sags, since then the regulator and the pair above follow it
* down together. VREF is compared with a yardstick of its own: into YS flows a copy of one branch of
* the over-temperature sensor's PTAT core (I = dVS/RP, 0.75 uA at 27 C), through RY, whole units of
* the sensor's resistor (so sheet and temperature coefficients cancel in RY/RP), into one NMOS diode.
* YS = VGS(MY) + I*RY stands at 1.13 to 1.16 V over the corners, -40 to 125 C and VIN 3.0 to 5.5 V:
* the falling trip lies between 1.093 V (VOUT 2.97 V, 90%, with the amplifier's offset) and 1.2 V.
* Below it CK rises and MCO pulls OUT low; with VREF at 0 V, MCA is off and the check trips outright.
XRY1 YS RY_1 GND sky130_fd_pr__res_high_po_0p35 l=20 $ RY, 13 units of the sensor's own unit (271 kohm): I*RY, 0.2 V at 27 C, rises as VGS falls
XRY2 RY_1 RY_2 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY3 RY_2 RY_3 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY4 RY_3 RY_4 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY5 RY_4 RY_5 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY6 RY_5 RY_6 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY7 RY_6 RY_7 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY8 RY_7 RY_8 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY9 RY_8 RY_9 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY10 RY_9 RY_10 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY11 RY_10 RY_11 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY12 RY_11 RY_12 GND sky130_fd_pr__res_high_po_0p35 l=20
XRY13 RY_12 YE GND sky130_fd_pr__res_high_po_0p35 l=20
XMY YE YE YH GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ VGS 0.93 V at tt (0.86 ff_hot, 1.00 ss_cold), about -0.7 mV/K against I*RY's +0.7 mV/K (0.2 V at 27 C); W/L 0.6 holds the current's +-13% with the resistor corner to a few mV; 60 um^2
XRH YH GND GND sky130_fd_pr__res_high_po_0p35 l=10 $ half a unit: opened with the check tripped, it lifts YS by 8 to 13 mV, the check's own hysteresis

* THE CHECK'S COMPARATOR
* VREF against YS; OUT of the stack above is pulled low while VREF < YS.
XMCA CK VREF CS GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pair in weak inversion, 40 um^2 each: offset sigma about 1 mV
XMCB CD YS CS GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMCT CS NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the NMOS unit at four times its length: about a quarter of its 5 uA
XMCL1 CD CD VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load as MP1 and MP2: CK high (at VIN) when VREF < YS
XMCL2 CK CD VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCO OUT CK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the mirror's 5 uA with CK high; CK low sits at the tail, 0.2 to 0.4 V, under its threshold
XMCI1 CKB CK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CKB = not CK, no static current
XMCI2 CKB CK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCH YH CKB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts RH while the check is clear: the hysteresis follows the check alone, so a main trip at power-up never moves YS
.ends uv_comparator
