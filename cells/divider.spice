* divider: the output feedback and undervoltage string (res_high_po), VOUT - UVS - FB - GND.
*
* Every segment is one unit resistor, res_high_po_1p41 l=56.5 (w 1.41 for matching; about
* 13.3 kohm at tt incl. the head): equal units make both ratios independent of the sheet-resistance
* corner and of temperature, and the total body area (about 7300 um^2) puts the ratio mismatch far
* under the UV budget.
*
* Main string: 62 units, nodes n0 = GND ... n62 = VOUT; UVS is main node 24.
* Vernier: 30 units in series (v0 ... v30) across the two main units n21 - n23. A window of two
* units shunted by 30 units is 2*30/32 = 1.875 units, and vernier node v sits 1/16 unit per node
* above n21. In units of the effective string (M = 60 + 1.875 = 61.875 units, about 824 kohm,
* 4.0 uA at VOUT = 3.3 V):
*   UVS/VOUT = (24 - 2 + 1.875)/61.875 = 23.875/61.875 = 0.385859   (1.2/3.110 = 0.385852;
*              UVS = 1.2 V at VOUT = 3.1099 V)
*   FB/VOUT  = (21 + v/16)/61.875; FB = vernier node v = 24: 22.5/61.875 = 4/11 = 1.2/3.3 exactly.
* Moving FB: FB is whichever vernier node carries the name; one node is 1/16 unit, 0.278% of the
* FB ratio (VOUT moves the other way by 0.278% per node). v = 0 ... 30 spans -6.7% ... +1.7% of
* the ratio (VOUT +7.1% ... -1.6%). Rename one node (vN <-> FB); the UVS ratio does not change,
* since the window's 1.875 units stay below UVS wherever the tap sits. Lower v raises VOUT.
* No current is drawn from FB or UVS (gates only).
.subckt divider VOUT GND FB UVS
* Main string, bottom (GND) to top (VOUT). Bodies to GND (the substrate).
XR1 GND n1 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR2 n1 n2 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR3 n2 n3 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR4 n3 n4 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR5 n4 n5 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR6 n5 n6 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR7 n6 n7 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR8 n7 n8 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR9 n8 n9 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR10 n9 n10 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR11 n10 n11 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR12 n11 n12 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR13 n12 n13 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR14 n13 n14 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR15 n14 n15 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR16 n15 n16 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR17 n16 n17 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR18 n17 n18 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR19 n18 n19 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR20 n19 n20 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR21 n20 n21 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR22 n21 n22 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR23 n22 n23 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR24 n23 UVS GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR25 UVS n25 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR26 n25 n26 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR27 n26 n27 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR28 n27 n28 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR29 n28 n29 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR30 n29 n30 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR31 n30 n31 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR32 n31 n32 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR33 n32 n33 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR34 n33 n34 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR35 n34 n35 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR36 n35 n36 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR37 n36 n37 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR38 n37 n38 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR39 n38 n39 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR40 n39 n40 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR41 n40 n41 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR42 n41 n42 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR43 n42 n43 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR44 n43 n44 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR45 n44 n45 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR46 n45 n46 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR47 n46 n47 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR48 n47 n48 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR49 n48 n49 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR50 n49 n50 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR51 n50 n51 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR52 n51 n52 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR53 n52 n53 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR54 n53 n54 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR55 n54 n55 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR56 n55 n56 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR57 n56 n57 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR58 n57 n58 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR59 n58 n59 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR60 n59 n60 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR61 n60 n61 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XR62 n61 VOUT GND sky130_fd_pr__res_high_po_1p41 l=56.5
* Vernier across n21 - n23 (two main units XR22, XR23); FB at vernier node 24 of 30.
XRV1 n21 v1 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV2 v1 v2 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV3 v2 v3 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV4 v3 v4 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV5 v4 v5 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV6 v5 v6 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV7 v6 v7 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV8 v7 v8 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV9 v8 v9 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV10 v9 v10 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV11 v10 v11 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV12 v11 v12 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV13 v12 v13 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV14 v13 v14 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV15 v14 v15 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV16 v15 v16 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV17 v16 v17 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV18 v17 v18 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV19 v18 v19 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV20 v19 v20 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV21 v20 v21 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV22 v21 v22 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV23 v22 v23 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV24 v23 FB GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV25 FB v25 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV26 v25 v26 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV27 v26 v27 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV28 v27 v28 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV29 v28 v29 GND sky130_fd_pr__res_high_po_1p41 l=56.5
XRV30 v29 n23 GND sky130_fd_pr__res_high_po_1p41 l=56.5
.ends divider
