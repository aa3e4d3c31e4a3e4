.subckt dropout_detector VIN GND VOUT ISNS PB DO

* SENSE MIRROR, CASCODED
* Every finger is the NMOS unit w=2 l=2, drawn as a device of its own and written here as the unit
* with mult=m=N (the kit takes the mismatch area from mult): the kit's model gives a finger of an
* nf=10 device 9 to 11% more current than a lone unit, so nf would misstate the drawn 1:5.
* MN1, MN2, their cascodes, the local diode and the fixed-share stack are drawn common centroid
* in one array.
* The string carries I = ISNS/5 + Ifix: VL = I*R1 falling (MP3 shorts R0), VH = I*(R0 + R1) rising.
XMNC1 ISNS ISNS M1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units, diode: ISNS 2.4 to 2.7 V at 50 mA, 0.6 V under DR
XMN1 M1 M1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units: 5 uA a finger at 50 mA of load
XMN2 M2 M1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, m = 1/5; 8 um^2 for 2.9 mV sigma
XMNC2 INP ISNS M2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units at MNC1's density: M2 sits at M1, so MN2's VDS is MN1's at every VIN

* LOCAL BIAS
* The tail and the fixed share mirror a diode in the array, not the bias cell's NB diode outside
* the block: 1 mV between them moves the hysteresis by 0.8%.
XMPB1 PBM PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two PMOS units in series: 2.5 uA from PB, half the unit's current
XMPB2 NB PB PBM VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 NB NB D1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two NMOS units in series: from 2.5 uA, NB 10 to 20 mV over one unit's VGS at 5 uA
XMNB1 D1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIXED SHARE
* Six stages of three units in series: Ifix = 2.2 uA at tt, the sensed share at 11 mA of load.
* The stack's lower devices run in triode, so it carries less than its 3/6 ratio of the unit.
XMF6 INP NB F5 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5 F5 NB F4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF4 F4 NB F3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 F3 NB F2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2 F2 NB F1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1 F1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THRESHOLD STRING
* One unit Ru = res_high_po_1p41 l=5.52 (1.55 kohm at tt, 0.7% sigma), interdigitated with dummies.
* R0 = 2 Ru sets the hysteresis (m*R0 = 620 ohm); R1 = 10 Ru sets VL/dropout near 1.24 at 50 mA at
* the lowest of the corners and crossings (slow transistors, low resistors, 125 C).
XR0_1 VIN RA1 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR0_2 RA1 N1 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_1 N1 RB1 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_2 RB1 RB2 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_3 RB2 RB3 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_4 RB3 RB4 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_5 RB4 RB5 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_6 RB5 RB6 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_7 RB6 RB7 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_8 RB7 RB8 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_9 RB8 RB9 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_10 RB9 INP GND sky130_fd_pr__res_high_po_1p41 l=5.52

* HYSTERESIS SWITCH
XMP3 N1 DO VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ 41 ohm on, under 2% of R0

* COMPARATOR, FIRST STAGE
* The pair's body effect lifts its VGS near VIN to 1.35 V, so its drains keep headroom with the
* inputs up to VIN.
XMNP A INP TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 640 um^2: 0.46 mV sigma; weak inversion
XMNN B VOUT TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMNT TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three units, 16 uA: the delay on a 1 V/ms ramp goes as 1/sqrt(gm)

* LOAD, CROSS-COUPLED AT UNITY RATIO
* W/L of 4 keeps the pair out of triode with the inputs 70 mV under VIN. Each is two fingers of
* 5 um, drawn apart and interleaved XA A B XB XB B A XA, so that the four share one centroid.
XMPA A A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPB B B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPXA A B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPXB B A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* SECOND STAGE
* Eighth-size copies of the load: 0.6 uA while B is low, none while A is low.
XMOA X A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=2.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ A low (INP above VOUT) pulls X up
XMOB D B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=2.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMD D D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM X D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B low (INP under VOUT) pulls X down

* OUTPUT INVERTER
XMPI DO X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives MP3's gate and fault_output
XMNI DO X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dropout_detector
