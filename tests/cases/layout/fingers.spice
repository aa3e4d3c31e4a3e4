* three pass fingers (two drawn mirrored), two replica fingers, a dummy and the diffusion areas
* lumped on one finger of each net, as Magic's ext2spice writes them
.subckt blk VIN GATE VOUT DR
X0 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.305 pd=9.87 as=0 ps=0 w=3 l=0.5
X1 VIN GATE VOUT VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=1 as=0.3 ps=2 w=3 l=0.5
X2 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=1.74k ps=13.16k w=3 l=0.5
X3 DR GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.58 as=0 ps=0 w=3 l=0.5
X4 DR GATE VIN VIN
+ sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=3 l=0.5
X5 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
C0 GATE VIN 0.97p
C1 DR VOUT 9.8f
.ends
