* error_amp: the regulation loop's error amplifier.
* A five-transistor OTA (NMOS pair, PMOS mirror load from VIN, NMOS tail from NB) whose output EAO
* drives a PMOS source follower (gate EAO, drain GND, PB current source into its source = GATE).
* FB sits on the mirror's diode side, so FB up moves EAO, and GATE with it, up (less pass current).
* Standing input error (review F1): the OTA balances with EAO one mirror VSG under VIN, while the
* pass needs EAO = VIN - VSG(pass) - VSG(follower). The mirror is made narrow and long so its VSG is
* close to VSG(pass at mid load) + VSG(follower): the standing swing that the finite gain must hold
* is then centred near zero, and so is its corner spread.
.subckt error_amp VIN GND VREF FB NB PB EAO GATE
* MT: tail, one NMOS unit (NB) = 5 uA, the OTA's budget.
XMT TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
* M1/M2: input pair, FB on the diode side. Wide for weak inversion (gm near I/(n*Ut)); L=1 sets
* the pair's share of the output conductance, and so the OTA's gain at the crossover.
XM1 D1 FB TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
XM2 EAO VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
* M3/M4: mirror load, narrow and long: large VSG at 2.5 uA, near the follower's VSG plus the
* pass device's at mid load, so that EAO's standing swing from balance is small.
XM3 D1 D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={wm} l={lm}
XM4 EAO D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={wm} l={lm}
XRG EAO D1 GND sky130_fd_pr__res_high_po_0p35 l={lr}
XRS EAO EC GND sky130_fd_pr__res_high_po_0p35 l={lrs}
XCS VIN EC sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
* M5: follower bias, four PMOS units (PB) = 20 uA: sets 1/gm at GATE against the pass gate.
XM5 GATE PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=4
* M6: PMOS follower, body tied to its source (own n-well) so no body effect adds to its VSG;
* wide and short for weak inversion: small VSG (GATE's low level) and high gm (GATE's pole).
XM6 GND EAO GATE GATE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4
.ends error_amp
