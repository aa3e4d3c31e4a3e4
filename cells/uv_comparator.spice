* uv_comparator: undervoltage comparator, UVS against VREF, with internal hysteresis.
* UV = 1 (VIN) when UVS < VREF, 0 (GND) otherwise.
*
* First stage: NMOS pair MN1 (UVS) / MN2 (VREF), PMOS mirror MP1 (diode, on MN1's side) / MP2,
* tail MNT from NB (one unit, 5 uA). OUT (MN2's drain) is high when UVS > VREF.
* Output: inverter MP3/MN3 gives UV = not OUT.
* Hysteresis: while UV = 1, switch MNS sinks IH (about a fifth of a unit, the stack MNH1..MNH5)
* from OUT, so OUT rises only when the mirror's surplus I(MN1) - I(MN2) exceeds IH: the rising
* trip sits IH/gm above VREF (about 13 mV at UVS, 1% of the trip); the falling trip, with the
* switch off, sits at UVS = VREF. The switch closes only in undervoltage, so the feedback is
* positive and the edge snaps. Static draw: 5 uA (tail), plus IH while UV = 1; the inverter's
* input rests at a rail (OUT low is the tail node, under an NMOS threshold).
.subckt uv_comparator VIN GND UVS VREF NB UV
* Input pair: w=24 l=4 (96 um^2 each) gives sigma(dVth) = 8.2 mV*um * sqrt(2/96) = 1.2 mV, the
* larger part of the 5 mV (3 sigma) offset budget; W/L = 6 at 2.5 uA keeps it in weak inversion
* (high gm for the mirror's share, low VGS so the tail keeps its headroom at VREF = 1.2 V, ss_cold).
XMN1 N1 UVS TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=4
XMN2 OUT VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=4
* Tail: one NB unit, 5 uA.
XMNT TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
* Mirror load: long (l=8) so it runs in strong inversion with a low gm against the pair's:
* its 12 mV*um Vth mismatch over 32 um^2, scaled by gm_p/gm_n, is the smaller offset share.
XMP1 N1 N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1
XMP2 OUT N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1
* Output inverter: small, l=0.5 (speed; it runs only through the edge). The PMOS is made
* stronger (w=4 against w=1) to put the switching point up towards the balance level of OUT
* (one mirror VSG under VIN), which trims the systematic offset.
XMP3 UV OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMN3 UV OUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
* Hysteresis: MNS switches IH onto OUT while UV = 1; min size, it only has to be on.
XMNS OUT UV H5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
* IH: five NB units in series (one device of l = 10) carry about a fifth of a unit, about 1 uA.
XMNH5 H5 NB H4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMNH4 H4 NB H3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMNH3 H3 NB H2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMNH2 H2 NB H1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMNH1 H1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
.ends uv_comparator
