.subckt current_limit VIN GND K VOUT NB PB EAO

* COPY OF THE CLAMP REPLICA'S CURRENT
* Four NMOS units in series on K, against the five-unit diode in pass_stage: about 1/23 with the
* lower devices in triode. The small copy keeps the limit loop's gain low.
XNCM4 L K N3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCM3 N3 K N2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCM2 N2 K N1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCM1 N1 K GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE
* L stays at VIN until the copy exceeds 5 uA, near ILOAD = 23 * 1000 * 5 uA = 115 mA.
XPREF L PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PMOS unit
* CL to GND, not to VIN: while VIN climbs at power-up, L lags it and the clamp acts on the surge.
XCL LZ GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF: the limit loop's dominant pole
XRZ LZ L GND sky130_fd_pr__res_high_po_0p35 l=32 $ about 30 kohm: its zero near 1 MHz

* LAG BOUND
* Two PMOS diodes pull L back towards VIN once it lags more than about 2.2 V, so that after a
* fast VIN step (leaving dropout) MCL lets go of EAO sooner.
XB1 B1 B1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2 L L B1 B1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLDBACK
* Below VOUT of about 1.1 V (NB) the pair steers its tail into the mirror on L and lowers the
* limit: there the replica's drain cannot follow VOUT, and the pass device, with the larger VSD,
* carries more than the replica reads.
XFT FS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter unit, about 1.2 uA
XFA FD VOUT FS FS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB GND NB FS FS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFD FD FD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five NMOS units against four: 0.8 of the tail
XFM L FD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* PULL-UP ON EAO
* MCL must beat the error amplifier's whole 5 uA sink with EAO near 0.3 V at VIN 3.0 V, ss_cold:
* RCL (about 160 kohm) drops 0.8 V at 5 uA and sets MCL's transconductance near 5 uS.
XRCL VIN CS GND sky130_fd_pr__res_high_po_0p35 l=160
XMCL EAO L CS CS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends current_limit
