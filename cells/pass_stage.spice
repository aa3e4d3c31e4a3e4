.subckt pass_stage VIN GND GATE VOUT Y DR ISNS K X

* PASS DEVICE
* 2000 fingers of 3 um, written as one finger with m=2000: the kit scales a device's corner
* shift with its instance width, so only a finger-sized instance shifts as the replicas' fingers
* do, and 3 um lets each replica be split into two fingers placed point-symmetric about the
* array's centre; mult=2000 gives the shared mismatch draw the whole device's area. Ron 2.1 ohm at
* VSG 3 V, VSD 50 mV (tt).
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 mult=2000 m=2000 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SENSE REPLICA, 1:1000
* MR is two fingers of MP with its gate and source, one in each middle row of the array; the hold
* amplifier (sense_hold) drives Y so that DR equals VOUT, and MC hands the whole replica current to
* ISNS.
XMR DR GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 mult=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC ISNS Y DR DR sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ own n-well: VSG 0.8 V at 1 uA to 1.14 V at 130 uA

* CLAMP REPLICA
* A second replica and cascode on the same gates, so DC sits where DR sits and MRC carries
* ILOAD/1000 too; its own diode gives K to the current limit, apart from the detector's diode.
XMRC DC GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 mult=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCC K Y DC DC sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XNCD K K GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five NMOS units: 1.3 V at 60 uA

* WIND-UP REPLICA, 1:10
* MZ is 200 fingers of MP with its gate and source, in two halves placed as the replicas are: a
* tenth of the pass current into X, where error_amp sinks I_ref (about 56 nA at tt) against it. X
* stands at VIN while the pass device carries more than ten times I_ref (MZ in triode carries
* I_ref only), and falls when it carries less. Its gate adds a tenth of MP's to GATE.
XMZ X GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 mult=200 m=200 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pass_stage
