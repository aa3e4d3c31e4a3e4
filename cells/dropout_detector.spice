* dropout_detector: load-tracking dropout flag (architecture.md "Dropout flag"; after "Design of
* an LDO dropout monitoring circuit", Modern Electronics Technique, 2010).
*
* Sense: MN1 (diode) takes ISNS = ILOAD/1000 from the pass stage's replica; MN2 mirrors it 1:5
* (m = 0.2); the stack MF1..MF6 adds Ifix = 2 uA from NB (= m * 10 uA, the sensed share at 10 mA).
* Together they pull the string VIN - R0 - N1 - R1 - INP, so I = m*ISNS + Ifix.
* MP3 (PMOS, gate DO) shorts R0 while DO = 0. The comparator sets DO = 1 (VIN) when INP < VOUT:
*   falling VIN (DO = 0, R0 shorted):  VL = VIN - VOUT = I*R1
*   rising VIN  (DO = 1, MP3 off):     VH = I*(R0 + R1);  hysteresis I*R0.
* Numbers (tt): unit resistor Ru = res_high_po_1p41 l=5.52, 1.549 kohm (head included);
* R0 = 2 Ru = 3.10 kohm (m*R0 = 620 ohm: 6.8, 12.4, 37 mV of hysteresis at 1, 10, 50 mA);
* R1 = 9 Ru = 13.9 kohm (m*R1 = 2.79 kohm; VL = 31, 56, 167 mV at 1, 10, 50 mA), both about 5%
* higher in simulation (the mirror, below). R1 sets VL/dropout = 1.3 at 50 mA at the worst of the
* five corners (review F3), from the regulator's own dropout there and the resistor's corners;
* sizing/ derives the count, and one unit moves VL by 11%.
*
* Comparator: NMOS pair MNP (INP) / MNN (VOUT), tail MNT (two NB units, 10 uA), load MPA/MPB
* (diodes) with the cross-coupled MPXA/MPXB of the same size (unity ratio: no internal
* hysteresis; near the trip the stage's gain is set by the output conductances only). Second
* stage: MOA drives X up from A; MOB
* feeds the NMOS mirror MD/MM, which pulls X down from B; it rests at a rail with no current in
* regulation and about 0.6 uA in dropout. I1 (MPI/MNI) inverts X into DO, which drives MP3.
* Static draw from VIN: 10 uA (tail) + the string's I (2 uA + ISNS/5), + 0.6 uA in dropout.
* The mirror reads 3.5 to 5% high at tt (MN2's VDS is 2 V above MN1's; the stack's ratio): I is
* 2.10, 2.31, 4.19, 12.4 uA at 0, 1, 10, 50 mA, and VL, VH follow it.
.subckt dropout_detector VIN GND VOUT ISNS NB DO
* --- sense mirror (L = 2 um, later common centroid; all fingers are NMOS units w=2 l=2) ---
* MN1: five units in parallel (nf=5): 10 uA per finger at 50 mA of load, 26 uA at a 130 mA limit;
* VGS 1.1 to 1.5 V, within the headroom of the pass stage's follower.
XMN1 ISNS ISNS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=5
* MN2: one unit: ratio 1/5 of MN1 (m = 0.2). Drain at INP (2.5 V and up): saturated; its larger
* VDS reads 3 to 6% over 1/5 (channel-length modulation), a fixed part of the R1 setting.
XMN2 INP ISNS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
* MF1..MF6: Ifix = 2 uA from NB: six stages in series, each three units in parallel (w=6 nf=3),
* all at the unit's L. Ideal ratio 3/6 of the 5 uA unit; the stack's internal nodes (the lower
* devices run in triode) take it to 2.09 uA at tt (1.99 to 2.19 over the five corners). The
* long stack also gives a high output resistance at INP.
XMF6 INP NB F5 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3
XMF5 F5 NB F4 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3
XMF4 F4 NB F3 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3
XMF3 F3 NB F2 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3
XMF2 F2 NB F1 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3
XMF1 F1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3
* --- threshold string: one unit resistor Ru (res_high_po_1p41 l=5.52, 1.549 kohm at tt; w 1.41
* for matching, 0.7% sigma per unit), later interdigitated with dummies. Bodies to GND. ---
* R0: 2 units, VIN to N1.
XR0_1 VIN RA1 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR0_2 RA1 N1 GND sky130_fd_pr__res_high_po_1p41 l=5.52
* R1: 9 units, N1 to INP (the string bottom, the comparator's + input).
XR1_1 N1 RB1 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_2 RB1 RB2 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_3 RB2 RB3 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_4 RB3 RB4 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_5 RB4 RB5 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_6 RB5 RB6 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_7 RB6 RB7 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_8 RB7 RB8 GND sky130_fd_pr__res_high_po_1p41 l=5.52
XR1_9 RB8 INP GND sky130_fd_pr__res_high_po_1p41 l=5.52
* MP3: shorts R0 while DO = 0. w=160 l=0.5 (nf=8): about 41 ohm at VSG 3.4 V, tt (49 ohm
* ff_hot; scaled from a w=20 device), under 2% of R0 (62 ohm); it carries only I, so VDS is mV. Body to VIN (its source).
XMP3 N1 DO VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8
* --- comparator, first stage ---
* Pair: w=160 l=4 (nf=16, 640 um^2 each): sigma(dVth) of the pair = 8.2 mV*um*sqrt(2/640) =
* 0.46 mV (the kit's 8.2 mV*um is per device); W/L = 40 at 5 uA: weak inversion, gm near
* I/(n*UT), the most the tail gives (it sets the delay through the trip). Bodies to GND: the body
* effect raises VGS near VIN to about 1.35 V, which keeps the drains (one load VSG under VIN) above
* the source with the inputs up to VIN.
XMNP A INP TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=16
XMNN B VOUT TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=16
* Tail: two NB units, 10 uA: the pair's gm (weak inversion) doubles, and with it the speed
* through the trip: delay ~ sqrt(2*C*Vswing/(gm*r)); one unit gave 2.26 us at 50 mA, 1 V/ms, tt.
XMNT TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2
* Load: diodes MPA/MPB and cross-coupled MPXA/MPXB, all w=14 l=3.5 (unity ratio). W/L = 4 at
* 2.5 uA each keeps VSG at about 1.3 V at the trip, under the pair's VGS, so the pair keeps its
* drain headroom with the inputs 70 mV under VIN (1 mA); a narrower load (w=4 l=8 was tried) puts
* the pair in triode there and moves VL by +6 mV at 1 mA. Gate area 49 um^2 each, as the w=10
* l=5 load of 5 uA had: the same capacitance and, with the pair's gm, the same offset share
* (about 0.7 mV of 0.85 mV sigma, 60 seeds on the 5 uA version), while the doubled gm halves
* C*Vswing/gm: 0.7 to 1.3 us at 1 V/ms, tt (flag bench, 1 to 50 mA).
* Bodies to VIN (= their sources).
XMPA A A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 nf=1
XMPB B B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 nf=1
XMPXA A B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 nf=1
XMPXB B A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 nf=1
* --- second stage: 1/8 copies of the load (w=1.75 l=3.5), so about 0.6 uA while B is low ---
* MOA: A low (INP > VOUT) pulls X up. MOB: B low (INP < VOUT) feeds MD, and MM pulls X down.
XMOA X A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.75 l=3.5 nf=1
XMOB D B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.75 l=3.5 nf=1
* MD/MM: 1:1 NMOS mirror, w=1 l=2 (small: it carries under 1 uA).
XMD D D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
XMM X D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
* --- I1: X to DO (DO = 1 = VIN in dropout); drives MP3's gate (about 0.3 pF) and fault_output.
* w=4/2 l=0.5: edges of tens of ns. ---
XMPI DO X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMNI DO X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
.ends dropout_detector
