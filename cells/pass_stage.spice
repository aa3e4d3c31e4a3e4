* pass_stage: PMOS pass device, 1:1000 cascoded sense replica, current-limit clamp.
.subckt pass_stage VIN GND GATE EAO VOUT ISNS NB PB
* MP: pass device, L=0.5 (minimum, lowest Ron), 6 mm: six 1000 um copies of 50 fingers (the 5 V
* bin ends at 1010 um of total width).
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 m=6
* MR: sense replica, 6 um = 1/1000 of MP, same gate, source and L.
XMR DR GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
* Regulated cascode that holds DR at VOUT: MA (diode from VOUT) and MB (from DR) share the gate X
* and carry equal small currents from matched sinks NA/NB, so VSG(MA) = VSG(MB) makes DR = VOUT.
* MB's drain Y drives the NMOS follower MS, which passes the replica current on to ISNS: DR up
* -> MB more current -> Y up -> MS more current -> DR down. Bodies tied to sources: no body effect.
XMA X X VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XMB Y X DR DR sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
* NA/NB: sinks of 1/20 unit (about 0.25 uA): w/l 1/20 of the NMOS unit; small, so the loop works
* from about 0.25 mA of load and its share of the quiescent is small.
XNA X NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
XNB Y NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
* MS: follower that carries the replica current to ISNS (1 to 1.5 V on the detector's diode).
XMS DR Y ISNS GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
* PA: gives back to ISNS the current that MB takes out of the replica: 1/20 PMOS unit from PB.
XPA ISNS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
* Current-limit clamp. MRC: a second replica, 1/6000 of MP; MCC cascodes it with the same gate X,
* so its drain sits near VOUT (the ratio holds against channel-length modulation in limit).
XMRC DC GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMCC K X DC DC sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
* NCD/NCM: NMOS mirror 10:3 of the clamp replica current; PREF: reference, one PMOS unit (5 uA).
* Limit where I(MRC)*3/10 = 5 uA: I(MRC) = 16.7 uA, so ILOAD = 100 mA. With no load, L sits at VIN
* and PREF carries nothing: the clamp draws no quiescent current.
XNCD K K GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=10
XNCM L K GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3
XPREF L PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
* MCL: pulls EAO up (the follower then raises GATE) when L falls; must outrun the OTA's 5 uA.
XMCL EAO L VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends pass_stage
