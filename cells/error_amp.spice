* error_amp: the regulation loop's error amplifier.
* A five-transistor OTA (NMOS pair, PMOS mirror load from VIN, NMOS tail from NB) whose output EAO
* drives a PMOS source follower (gate EAO, drain GND, PB current source into its source = GATE).
* FB sits on the mirror's diode side, so FB up moves EAO, and GATE with it, up (less pass current).
*
* Gain: the 1 uF output pole is dominant (architecture.md, "Loop"), so the OTA runs wideband with
* its gain set by the resistor string RG from EAO to the mirror's diode node D1 (at the balance
* EAO = D1, so RG carries no standing current and does not move the balance point). The mirror
* doubles RG's current, so the OTA's output resistance is RG/2 at DC: RG = 6.7 Mohm gives a DC
* gain of about 125 (100 measured at 5.25 Mohm, scaled; 5.25 Mohm left VOUT 1.1% high at 0.1 mA,
* ff_hot, where the pass device needs EAO far above the balance). CM from the string's tap MID to VIN (RA = 0.875 Mohm above it) makes the
* output resistance RA above about 30 kHz: a mid-band gain of about 36, which puts the crossover
* at 50 mA near 440 kHz with EAO's pole (RA against about 100 fF) above 3 MHz. The DC gain is
* thus about three times the gain that the crossover allows (architecture.md, "Regulation":
* a series RC at EAO for a lower mid-band gain); the pole-zero pair (about 10 and 30 kHz) costs
* at most about 25 deg where the light-load crossovers fall, under a 90 deg margin.
* Standing input error (review F1): the OTA balances with EAO one mirror VSG under VIN, while the
* pass needs EAO = VIN - VSG(pass) - VSG(follower), 1.6 V (0 mA) to 2.25 V (50 mA) under VIN at
* tt. The mirror is made narrow and long so that its VSG (2.1 V at 2.5 uA) is that sum at mid
* load: the swing that the finite gain must hold is centred near zero at 25 mA.
.subckt error_amp VIN GND VREF FB NB PB EAO GATE
* MT: tail, one NMOS unit from NB (w=2 l=2) = 5 uA, the OTA's budget.
XMT TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
* M1/M2: input pair, FB on the diode side. W/L = 16 at 2.5 uA: weak inversion (gm about 70 uS,
* near I/(n*Ut)) and a low VGS, which keeps the tail node near 0.3 V at VREF = 1.2 V; 64 um^2 each
* holds the pair's offset to about 1.5 mV (1 sigma, 0.4% of VOUT at 3 sigma).
XM1 D1 FB TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4
XM2 EAO VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4
* M3/M4: mirror load, w=1 l=8: strong inversion, VSG about 2.1 V at 2.5 uA (the pass and follower
* VSG sum at 25 mA, see above); its low gm (about 5 uS) makes its offset share small.
XM3 D1 D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8
XM4 EAO D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8
* RA (EAO - MID) and RB (MID - D1): one unit resistor, res_high_po_0p35 l=291.7 (about
* 292 kohm at tt), three units for RA (0.875 Mohm) and twenty for RB (5.83 Mohm).
XRA1 EAO RA1 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRA2 RA1 RA2 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRA3 RA2 MID GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB1 MID RB1 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB2 RB1 RB2 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB3 RB2 RB3 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB4 RB3 RB4 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB5 RB4 RB5 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB6 RB5 RB6 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB7 RB6 RB7 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB8 RB7 RB8 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB9 RB8 RB9 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB10 RB9 RB10 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB11 RB10 RB11 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB12 RB11 RB12 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB13 RB12 RB13 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB14 RB13 RB14 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB15 RB14 RB15 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB16 RB15 RB16 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB17 RB16 RB17 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB18 RB17 RB18 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB19 RB18 RB19 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRB20 RB19 D1 GND sky130_fd_pr__res_high_po_0p35 l=291.7
* CM: 7 pF (w=l=59.2 um) from MID to VIN: the zero near 30 kHz; to VIN, so EAO follows VIN.
XCM VIN MID sky130_fd_pr__cap_mim_m3_1 w=59.2 l=59.2
* M5: follower bias, four PMOS units from PB (w=16 l=2 nf=4) = 20 uA: sets the follower's gm
* (about 0.5 mS) against the pass gate's 5 to 7.5 pF, GATE's pole near 10 MHz.
XM5 GATE PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=4
* M6: PMOS follower, body tied to its source (own n-well) so no body effect adds to its VSG;
* wide and short (W/L = 80 at 20 uA, weak inversion): small VSG (0.95 V, GATE's low level) and
* high gm (GATE's pole); its small gate-drain overlap keeps EAO's capacitance low.
XM6 GND EAO GATE GATE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4
.ends error_amp
