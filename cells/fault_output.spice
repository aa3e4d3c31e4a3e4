* fault_output: the FAULT pin driver (open drain, active low).
* NOR3 of DO, UV and OT, then an inverter, both from VIN, so MN4's gate swings to VIN; MN4 is the
* open-drain NMOS and R2 the series (ESD) resistor from its drain to the FAULT pin. FAULT is pulled
* low (MN4 on) when any input is 1 and released when DO = UV = OT = 0. OT is for the later
* over-temperature sensor (tied to GND in ldo).
* Static current from VIN: none in either state (inputs at the rails, complementary gates; leakage
* only). The logic is l=1 rather than 0.5: speed is not needed (ns against the 2 us budget) and the
* longer gates cut the hot leakage.
.subckt fault_output VIN GND DO UV OT FAULT
* NOR3: three series PMOS from VIN (w=4, twice the NMOS width against their lower mobility and the
* stack of three) and three parallel NMOS (w=1). Its load is only the inverter's gates.
XMPA P1 DO VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB P2 UV P1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC NR OT P2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA NR DO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB NR UV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC NR OT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Inverter: drives MN4's gate (about 20 fF) from VIN; PMOS twice the NMOS width. FAULT falls 1.3 ns
* after DO or UV (tt, pin alone); it rises with the off-chip pull-up's RC.
XMP5 G4 NR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 G4 NR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN4: open drain. w=10 l=0.5 (two fingers): about 0.3 kohm on at the worst gate drive (VIN = 3.0 V,
* ss_hot), so 33 uA (100 kohm to 3.3 V) leaves FAULT at 49 mV with R2, far under 0.4 V; wide
* enough for margin, small enough that its off leakage stays under a nanoampere at 3.3 V (tt, ss).
XMN4 D4 G4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* R2: series resistor to the pin, about 1 kohm (2.8 squares of the 5.73 um wide body at 325 ohm/sq,
* plus the heads; 1.16 kohm at ss_hot): limits the pin's discharge current into MN4; 33 mV at 33 uA.
XR2 D4 FAULT GND sky130_fd_pr__res_high_po_5p73 l=16
.ends fault_output
