.subckt error_amp VIN GND VREF FB NB PB EAO GATE X VOUT

* OTA
* Five transistors: NMOS pair, PMOS mirror from VIN, NMOS tail. FB sits on the mirror's diode
* side, so FB up moves EAO, and GATE with it, up (less pass current).

* TAIL BIAS: a local diode of low VDSAT, its current copied from NB
* An NB unit's VDSAT (0.2 to 0.3 V) left the tail in triode at ss_cold (0.22 V of VDS); a tail of
* eight units from a two-unit local diode saturates about 0.08 V above GND. Four NB units in
* series give about 1.05 uA without VIN on any gate; the PMOS copy is three l=4 devices in series
* so that its current moves little with VIN.
XNS4 TP NB S3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS3 S3 NB S2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 S2 NB S1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1 S1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD1 PD1 TP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 PD2 TP PD1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 TP TP PD2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1 PC1 TP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 PC2 TP PC1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC3 TB TP PC2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD TB TB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two NMOS units, the local diode
XMT TAIL TB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 4.7 uA: the current limit's MCL must beat this sink, and nine units (5.3 uA) took the start-up inrush to 154 mA

* PAIR
* W/L 16 at 2.5 uA: weak inversion, gm about 70 uS. The tail sits at VREF less the pair's VGS
* with body effect: 0.21 V at ss_cold, 0.29 V at tt, 0.40 V at ff_hot in regulation, which is
* 0.13 V over the tail's VDSAT at ss_cold. In dropout it follows FB down, with EAO's floor.
* 64 um^2 each hold the offset to about 1.5 mV.
XM1 D1 FB TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2 EAO VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* MIRROR
* W/L 2 at 2.5 uA: VDSAT 0.2 to 0.28 V, so EAO can rise to 1.0 V under VIN with M4 saturated.
* VSG is 1.1 to 1.4 V, under the 2.1 V that the pass and follower need at mid load: the standing
* input error that this leaves is taken out by the divider's FB vernier.
XM3 D1 D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 EAO D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
CEW EAO GND 0.1p $ estimated wire load until the block is drawn

* GAIN STRING
* RA (EAO - MID, 2.5 units) and RB (MID - D1, 20 units) of res_high_po_0p35 l=291.7 (292 kohm at
* tt). At the balance EAO = D1, so the string carries no standing current. The mirror doubles its
* current: a DC gain near 120 from RA + RB, and above the CM zero a mid-band gain near 30 from RA,
* which puts the 50 mA crossover near 400 kHz; RA of 2.5 units keeps EAO's pole, with EAO's wire
* load, above three times that.
XRA1 EAO RA1 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRA2 RA1 RA2 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRA3 RA2 MID GND sky130_fd_pr__res_high_po_0p35 l=145.85 $ half a unit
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
XCM VIN MID sky130_fd_pr__cap_mim_m3_1 w=64.8 l=64.8 $ 8.4 pF: the zero near 30 kHz; to VIN, so EAO follows VIN

* GATE FOLLOWER
XM5 GATE PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four PMOS units, 20 uA: GATE's pole near 10 MHz
* Own n-well, W/L 80 at 20 uA: VSG 0.95 V (GATE's low level) and a high gm.
XM6 GND EAO GATE GATE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* LEAVING DROPOUT
* In dropout the OTA holds EAO at its floor. When VIN then steps up and EAO rises, M7 pulls GATE
* after it faster than M5's 20 uA can; it is off (VGS near -1 V) whenever GATE follows EAO.
XM7 VIN EAO GATE GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIND-UP CLAMP
* The regulator only sources: after a power-up or a load release VOUT stands above its level for
* milliseconds, and the OTA's DC gain would run EAO to VIN - 0.36 V and GATE to VIN, so that the
* next load step waits 1 to 2 us for EAO. X is the drain of the pass stage's 1:10 replica (MZ).
* I_REF: four l=4 devices in series on TB, the length of eight TB units: 44 to 70 nA, so X falls
* when the pass device carries under I_T = 10 * I_ref, 0.44 to 0.70 uA: under a fifth of its least
* zero-load current, the divider's 3.4 uA (ss_hot). No current when IBIAS is lost, which frees X.
XNR4 X TB R3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR3 R3 TB R2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2 R2 TB R1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1 R1 TB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MK: a PMOS follower from X onto EAO, off while X stands at VIN (VSG = EAO - VIN, -0.9 to -2 V
* in regulation). When the pass device falls under I_T it sinks the OTA's surplus (at most the
* tail) and holds EAO where the pass carries I_T, 0.1 to 0.2 V above EAO's zero-load level. The
* smallest device, body on VIN: a few fF on EAO and no well of its own there.
XMK GND X EAO VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OVERSHOOT SINK
* While X is low VOUT stands above its regulated level: MS1 lets one PMOS unit (MSL, 5 uA) into
* MSD, and MSS copies it 30 times from VOUT, 150 uA, which takes 30 mV off 1 uF in 200 us. It stops
* when the loop takes over (the pass device above I_T, X back at VIN).
XMSL SL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PMOS unit
XMS1 SD X SL VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 2: X stands 4 to 28 mV under VIN in regulation, where it leaks 1 nA of sink at most (ff_hot)
XMSD SD SD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NMOS unit
XMSS VOUT SD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ 30 NMOS units
.ends error_amp
