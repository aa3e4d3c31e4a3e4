.subckt sense_hold VIN GND VOUT DR NB Y

* INPUT PAIR
* HB takes DR: DR above VOUT pulls Y down, and MC's source follows. The pair's bodies sit at GND,
* so its VGS near 1.3 V keeps the tail in saturation with the inputs up to VIN.
XHA HX VOUT HT GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=6 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 192 um^2 each: 0.8 mV sigma; weak inversion
XHB Y DR HT GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=6 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
CVSW VOUT GND 0.1p $ estimated wire load until the block is drawn: VOUT sense line

* LOAD
XHC HX HX VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=6 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ weak inversion: VSG under the pair's VGS
XHD Y HX VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=6 nf=4 ad=4.712 as=7.069 pd=33.66 ps=50.49 $ 1.5% over HC: DR sits 0.6 mV over VOUT, centring the offset in dropout

* TAIL
XHTL HT NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the NMOS unit: about 1 uA

* COMPENSATION
* Y is the hold loop's one slow node; DR's pole (MC's gm, 0.1 uS at zero load) lies above it.
XCY Y GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
.ends sense_hold
