* uv_comparator: undervoltage comparator, UVS against VREF, with internal hysteresis.
* UV = 1 (VIN) when UVS < VREF, 0 (GND) otherwise.
*
* First stage: NMOS pair MN1 (UVS) / MN2 (VREF), PMOS mirror MP1 (diode, on MN1's side) / MP2,
* tail MNT from NB (one unit, 5 uA). OUT (MN2's drain) is high when UVS > VREF.
* Output: inverter MP3/MN3 gives UV = not OUT.
* Hysteresis: while UV = 1, switch MNS closes the foot of a stack of seven NB units (MNH7..MNH1,
* about 0.6 uA = IH) hanging from OUT, so OUT rises again only when the mirror's surplus
* I(MN1) - I(MN2) exceeds IH: the rising trip sits IH/gm above VREF (12.5 mV at UVS at tt, 1.0% of
* the trip); the falling trip, with the switch open, sits at UVS = VREF. The switch closes only in
* undervoltage, so the feedback is positive and the edge snaps.
* The switch is at the stack's foot, not at OUT: open, its drain is held under 0.6 V by the stack
* above it (a cascode), so a short device's drain-induced leakage does not load OUT near VIN when
* hot. At ff_hot the falling trip sat 2.5 mV above VREF with the switch at OUT and a short (l=0.5)
* inverter; 0.9 mV with both changed.
* Static draw: 4.7 uA (tail) with UV = 0; about 0.3 uA more with UV = 1, where OUT low leaves the
* stack in triode. Both inverter inputs rest where neither inverter device conducts.
.subckt uv_comparator VIN GND UVS VREF NB UV
* Input pair: w=48 l=2 (96 um^2 each): sigma(dVth) = 8.2 mV*um * sqrt(2/96) = 1.2 mV, the larger
* part of the offset budget (measured 1.3 mV sigma at UVS with the mirror and divider, 0.30% of
* 3.3 V at 3 sigma). l=2 rather than 4 and W/L = 24 for weak inversion: the pair's VGS is lower,
* so the tail keeps 0.35 V (tt) and 0.23 V (ss_cold) at VREF = 1.2 V, and gm (hysteresis) is high.
XMN1 N1 UVS TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMN2 OUT VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* Tail: one NB unit, 5 uA (4.7 uA delivered at its 0.35 V of drain voltage).
XMNT TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror load: long (l=8) so it runs in strong inversion with a gm a fifth of the pair's: its
* 12 mV*um Vth mismatch over 32 um^2, scaled by gm_p/gm_n, is the smaller offset share.
XMP1 N1 N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Output inverter: NMOS weak and long (w=1 l=8) so the switching point (3.19 V tt, 3.74 V ff_hot)
* sits a little under OUT's balance level (one mirror VSG under VIN: 3.46 V tt, 4.07 V ff_hot):
* the falling trip then lands on UVS = VREF (within 1 mV over corners). l=8 also keeps MN3 off with
* OUT low at the tail level (0.5 V at ff_hot: 5 nA, where l=0.5 drew 3 uA). MP3 l=1 for the same
* reason with OUT high.
XMP3 UV OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 UV OUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IH: seven NB units in series (one device of l = 14 in effect) carry about a seventh of a unit,
* 0.6 uA, for 1.0% hysteresis at tt (0.8% cold, 1.4% hot: IH/gm follows the thermal voltage).
XMNH7 OUT NB H6 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH6 H6 NB H5 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH5 H5 NB H4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH4 H4 NB H3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH3 H3 NB H2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH2 H2 NB H1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH1 H1 NB HS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNS: the hysteresis switch, minimum size: it only has to be on (VGS = VIN) or off (VDS under
* 0.6 V, shielded by the stack).
XMNS HS UV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends uv_comparator
