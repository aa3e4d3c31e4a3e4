.subckt divider VOUT GND FB UVS

* MAIN STRING
* 62 equal units from GND (n0) to VOUT (n62), UVS at n24: equal units make both ratios
* independent of the sheet-resistance corner and of temperature. Bodies to GND, the substrate.
* Units are 0.69 um wide because the wider string's substrate capacitance sits inside the loop and
* cost 19 deg of phase margin at 50 mA, ss_cold.
* With the vernier the string is 61.875 units: UVS/VOUT = 23.875/61.875, so UVS = VREF at
* VOUT = 3.110 V. FB and UVS are gates only.
XR1 GND n1 GND sky130_fd_pr__res_high_po_0p69 l=27.1 $ 13.2 kohm at tt with its head; the string 824 kohm, 4.0 uA at 3.3 V
XR2 n1 n2 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR3 n2 n3 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR4 n3 n4 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR5 n4 n5 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR6 n5 n6 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR7 n6 n7 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR8 n7 n8 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR9 n8 n9 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR10 n9 n10 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR11 n10 n11 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR12 n11 n12 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR13 n12 n13 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR14 n13 n14 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR15 n14 n15 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR16 n15 n16 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR17 n16 n17 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR18 n17 n18 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR19 n18 n19 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR20 n19 n20 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR21 n20 n21 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR22 n21 n22 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR23 n22 n23 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR24 n23 UVS GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR25 UVS n25 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR26 n25 n26 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR27 n26 n27 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR28 n27 n28 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR29 n28 n29 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR30 n29 n30 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR31 n30 n31 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR32 n31 n32 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR33 n32 n33 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR34 n33 n34 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR35 n34 n35 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR36 n35 n36 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR37 n36 n37 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR38 n37 n38 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR39 n38 n39 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR40 n39 n40 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR41 n40 n41 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR42 n41 n42 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR43 n42 n43 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR44 n43 n44 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR45 n44 n45 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR46 n45 n46 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR47 n46 n47 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR48 n47 n48 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR49 n48 n49 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR50 n49 n50 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR51 n50 n51 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR52 n51 n52 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR53 n52 n53 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR54 n53 n54 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR55 n54 n55 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR56 n55 n56 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR57 n56 n57 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR58 n57 n58 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR59 n58 n59 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR60 n59 n60 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR61 n60 n61 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XR62 n61 VOUT GND sky130_fd_pr__res_high_po_0p69 l=27.1

* FB VERNIER
* 30 units across n21 - n23: the two main units shunted by 30 are 1.875 units, and vernier node v
* sits v/16 unit above n21. FB at node 22: (21 + 22/16)/61.875 = 0.3616, 0.56% under 1.2/3.3, which
* takes out the OTA's standing input error of about -6.8 mV at 25 mA (sizing/equations.py, divider).
* Move FB by renaming one vernier node (vN and FB): each node moves VOUT by 0.28%, a lower node
* raises it; nodes 0 to 30 span VOUT +7.1% to -1.6%. UVS does not move, since the window stays
* below it.
XRV1 n21 v1 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV2 v1 v2 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV3 v2 v3 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV4 v3 v4 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV5 v4 v5 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV6 v5 v6 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV7 v6 v7 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV8 v7 v8 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV9 v8 v9 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV10 v9 v10 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV11 v10 v11 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV12 v11 v12 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV13 v12 v13 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV14 v13 v14 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV15 v14 v15 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV16 v15 v16 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV17 v16 v17 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV18 v17 v18 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV19 v18 v19 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV20 v19 v20 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV21 v20 v21 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV22 v21 FB GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV23 FB v23 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV24 v23 v24 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV25 v24 v25 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV26 v25 v26 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV27 v26 v27 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV28 v27 v28 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV29 v28 v29 GND sky130_fd_pr__res_high_po_0p69 l=27.1
XRV30 v29 n23 GND sky130_fd_pr__res_high_po_0p69 l=27.1
.ends divider
