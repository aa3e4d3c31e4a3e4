.subckt uv_comparator VIN GND UVS VREF NB PB UV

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
* down together. MCU, with VREF on its gate, against MCP balances where VREF is 30 to 85 mV under
* NB, the bias diode's VGS at 5 uA: VREF 0.95 V (ff_hot) to 1.13 V (ss_cold). Below it CU rises
* and MCO pulls OUT low.
XMCP CU PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the PMOS unit at four times its length: 1.1 uA (a narrow w=1 gives 1.9 uA)
XMCU CU VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the NMOS unit at three times its length: its trip 6% under VREF at ss_cold, 6% over 0.9 V at ff_hot
XMCO OUT CU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the mirror's 5 uA with CU a threshold up
.ends uv_comparator
