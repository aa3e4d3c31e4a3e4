.subckt ot_sensor VIN GND VREF NB PB OT IPT

* PTAT CORE
* MA and MB share NG; the mirror forces equal currents, so VS - VP = I*RP = n*UT*ln(K). Both branches
* and NC's copy (0.31 of a branch) flow in RT (+ RTH): VP = 2.31*I*RT, nearly proportional to absolute
* temperature. All resistors are one res_high_po_0p35 unit (l=20), so sheet, heads and temperature
* coefficients cancel in RT/RP. Bodies at GND.
XMA NG NG VP GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one unit, 160 um^2: 0.4 mV sigma against dVS (110 mV at 155 C); weak inversion to 170 C
XMB XB NG VS GND sky130_fd_pr__nfet_g5v0d10v5 w=320 l=4 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ K = 8 units: dVS = 1.5*UT*ln(8) in this kit, not UT*ln(8)
XMBC PG NC XB GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ holds MB's drain at NC less one VGS, 0.17 to 0.18 V over VS at 170 C; its own VDS is the core's tightest, 0.09 V (ss, VIN 3.0 V, 170 C) against a VDSAT of 0.08 V
XRP1 VS RP_1 GND sky130_fd_pr__res_high_po_0p35 l=20 $ RP, 5 units of about 21 kohm: 0.75 uA a branch at 27 C
XRP2 RP_1 RP_2 GND sky130_fd_pr__res_high_po_0p35 l=20
XRP3 RP_2 RP_3 GND sky130_fd_pr__res_high_po_0p35 l=20
XRP4 RP_3 RP_4 GND sky130_fd_pr__res_high_po_0p35 l=20
XRP5 RP_4 VP GND sky130_fd_pr__res_high_po_0p35 l=20
XRT1 VP RT_1 GND sky130_fd_pr__res_high_po_0p35 l=20 $ RT, 23 units: VP = 2.31*I*RT crosses VREF at 155 C (tt); the ideal ratio would trip near 7 C
XRT2 RT_1 RT_2 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT3 RT_2 RT_3 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT4 RT_3 RT_4 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT5 RT_4 RT_5 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT6 RT_5 RT_6 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT7 RT_6 RT_7 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT8 RT_7 RT_8 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT9 RT_8 RT_9 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT10 RT_9 RT_10 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT11 RT_10 RT_11 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT12 RT_11 RT_12 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT13 RT_12 RT_13 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT14 RT_13 RT_14 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT15 RT_14 RT_15 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT16 RT_15 RT_16 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT17 RT_16 RT_17 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT18 RT_17 RT_18 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT19 RT_18 RT_19 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT20 RT_19 RT_20 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT21 RT_20 RT_21 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT22 RT_21 RT_22 GND sky130_fd_pr__res_high_po_0p35 l=20
XRT23 RT_22 RTF GND sky130_fd_pr__res_high_po_0p35 l=20
XRTH1 RTF GND GND sky130_fd_pr__res_high_po_0p35 l=20 $ RTH, one unit (4.3% of RT): opened with OT set, it lifts VP by 4.3%, a release 14 C under the trip
XMNH RTF X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shorts RTH while OT = 0: 0.3 kohm at VGS = VIN, under 0.1% of RT; open, its drain sits at 50 mV

* MIRROR AND CASCODE BIAS
* PG: the mirror's gate (the wide-swing diode at MP1C's drain, MB's side). PC: the PMOS cascodes'
* gate. NC: MB's cascode gate, one strong-inversion VGS over VP. NL: the local NMOS bias.
XMP1_1 MP1S1 PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror: six segments w=10 l=4 (W/L 10/24, 240 um^2), each its own mismatch draw: the mirror sets most of the trip's spread (1.9 C a sigma); no segment over l=4 (the kit's model stops at 168 C for W >= 2, L >= 8)
XMP1_2 MP1S2 PG MP1S1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1_3 MP1S3 PG MP1S2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1_4 MP1S4 PG MP1S3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1_5 MP1S5 PG MP1S4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1_6 P1 PG MP1S5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C PG PC P1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide-swing cascode: MP1 and MP2 see the same VSD at any VIN. l=4 keeps MP2C's impact ionisation (up to 2.5 V of VSD at VIN 5.5 V) out of MA's diode
XMP2_1 MP2S1 PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MP1's twin, into MA's diode
XMP2_2 MP2S2 PG MP2S1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2_3 MP2S3 PG MP2S2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2_4 MP2S4 PG MP2S3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2_5 MP2S5 PG MP2S4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2_6 P2 PG MP2S5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C NG PC P2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4_1 MP4S1 PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ NC's copy, 0.31 of a branch (W/L 4.7/36) in nine segments; no cascode: NC stands 1.3 V over VP, which leaves a cascode no room at VIN 3.0 V; the length holds its current within the trip's needs from 0.35 to 3 V of VSD (0.7 C of trip over VIN 3.0 to 5.5 V); the width centres the trip at 155 C
XMP4_2 MP4S2 PG MP4S1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMP4_3 MP4S3 PG MP4S2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMP4_4 MP4S4 PG MP4S3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMP4_5 MP4S5 PG MP4S4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMP4_6 MP4S6 PG MP4S5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMP4_7 MP4S7 PG MP4S6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMP4_8 MP4S8 PG MP4S7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMP4_9 NC PG MP4S8 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.7 l=4 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMCD NC NC VP GND sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ NC's diode, narrow and long: one VGS of strong inversion above VP, about 0.3 V over MBC's own VGS, which splits the room under PG between MB and MBC
XMP3_1 MP3S1 PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ a quarter copy, not cascoded (it starts the cascode bias): NL, the NMOS bias of the tail and of PC
XMP3_2 MP3S2 PG MP3S1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMP3_3 NL PG MP3S2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMNL NL NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NL's diode at a quarter of the core current
XMPCB_1 MPCBS1 PC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PC's diode, W/L 1/16 against the mirror's 10/24: PC sits about 0.3 V under the mirror's gate
XMPCB_2 MPCBS2 PC MPCBS1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCB_3 MPCBS3 PC MPCBS2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCB_4 PC PC MPCBS3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPC PC NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a copy of NL's diode: a quarter of the core current through PC's diode

* START-UP
* The core has a zero-current state; SU high pulls PG down until the core's gate lifts MNS2.
XMPS_1 MPSS1 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a 1/48 copy of the PB unit, about 0.12 uA: charges SU while the core is off; six segments of l=4
XMPS_2 MPSS2 PB MPSS1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS_3 MPSS3 PB MPSS2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS_4 MPSS4 PB MPSS3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS_5 MPSS5 PB MPSS4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS_6 SU PB MPSS5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS2 SU NG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the core's gate above its threshold pulls SU low once the core runs
XMNS3 PG SU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror's gate down while SU is high; long: its leakage with SU at 2 mV is 0.4 pA at 150 C against 1 uA

* COMPARATOR
* VP against VREF; OUT high (VIN) when VP > VREF. Its tail comes from the core, not from NB.
XMC1 CA VP CT GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pair in weak inversion, 40 um^2 each: offset sigma under 1 mV, 0.4 C
XMC2 OUT VREF CT GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMCT CT NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice NL's diode: half the core current
XMC3 CA CA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load in strong inversion, l=4 (not longer: the 168 C model limit)
XMC4 OUT CA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS CHECK
* BL rises when the bias current is lost: a copy of the core current against a long NB device.
XMP5_1 MP5S1 PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.667 l=4 ad=0.4833 as=0.4833 pd=3.913 ps=3.913 $ a third of a mirror device: 0.31 uA at 27 C, 0.39 uA at 150 C
XMP5_2 MP5S2 PG MP5S1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.667 l=4 ad=0.4833 as=0.4833 pd=3.913 ps=3.913
XMP5_3 BL PG MP5S2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.667 l=4 ad=0.4833 as=0.4833 pd=3.913 ps=3.913
XMNB BL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the NB unit, about 1 uA while the bias is there (saturated); in triode it holds BL near GND. With IBIAS open NB falls and MP5 lifts BL

* LOGIC
* No static current: OUT's low level (the tail, under 0.5 V) and BL's sit under the NMOS threshold.
XMPN1 N1 OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR of the comparator and the bias check: X = 0 when hot or when the bias is lost
XMPN2 X BL N1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN1 X OUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 X BL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI OT X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OT = not X; X itself drives the hysteresis switch
XMNI OT X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COPY FOR THE REFERENCE CHECK
* IPT: one branch of the core's current into uv_comparator's yardstick, MP2's stack device for
* device (segments, cascode, drains renamed), so that it carries what MP2 carries at any VIN and
* corner. It loads only PG and PC; no current of the sensor's own moves.
XMP6_1 MP6S1 PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6_2 MP6S2 PG MP6S1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6_3 MP6S3 PG MP6S2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6_4 MP6S4 PG MP6S3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6_5 MP6S5 PG MP6S4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6_6 P6 PG MP6S5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6C IPT PC P6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ot_sensor
