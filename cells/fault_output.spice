.subckt fault_output VIN GND DO UV OT FAULT

* NOR3, WITH A RELEASE DELAY
* FAULT falls within tens of ns of DO, UV or OT, but is released about 11 us after all three clear
* (RD against CD): twice the longest time that DO clears while the loop pulls VOUT back after a fast
* VIN dip, so one event gives one low interval; and VOUT is back inside 3% before the release.
* No static current in either state: RD hangs from the PMOS stack, which is off while FAULT is low.
XMPA P1 DO VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width: a stack of three
XMPB P2 UV P1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC P3 OT P2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD1 P3 RD1 GND sky130_fd_pr__res_high_po_0p35 l=291.7 $ eight units of 292 kohm: RD 2.34 Mohm at tt
XRD2 RD1 RD2 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRD3 RD2 RD3 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRD4 RD3 RD4 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRD5 RD4 RD5 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRD6 RD5 RD6 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRD7 RD6 RD7 GND sky130_fd_pr__res_high_po_0p35 l=291.7
XRD8 RD7 NR GND sky130_fd_pr__res_high_po_0p35 l=291.7
XCD NR GND sky130_fd_pr__cap_mim_m3_1 w=59.2 l=59.2 $ 7 pF: RD*CD = 16 us, NR reaches the inverter's threshold in about 11 us
XMNA NR DO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ each discharges CD (7 pF) in tens of ns, from a third of VIN on its gate
XMNB NR UV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC NR OT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INVERTER
* From VIN, so MN4's gate swings to VIN. l=1 for low leakage hot; speed is not needed.
XMP5 G4 NR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 G4 NR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OPEN DRAIN
* 0.3 kohm on at VIN 3.0 V, ss_hot: FAULT at 49 mV with R2 while sinking the 33 uA of the pull-up.
XMN4 D4 G4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XR2 D4 FAULT GND sky130_fd_pr__res_high_po_5p73 l=16 $ 1 kohm in series to the pin: limits the pin's discharge into MN4
.ends fault_output
