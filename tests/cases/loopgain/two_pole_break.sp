* two_pole_break: a two-pole loop whose break node carries a gate's capacitor, opened twice: by
* double injection (the loop and loop-gain decks' break) and by an inductor with the source on the
* gate (a break that leaves the driving node unloaded). The known loop gain is
* T = A0 / ((1 + s/p1) (1 + s/p2) (1 + s Ro Cg)): A0 1000, p1 100 Hz, p2 300 kHz, and the driving
* side's 100 kohm into the gate's 5 pF, a third pole at 318.3 kHz.

* AMPLIFIER, DOUBLE INJECTION AT L
* the gate L drives an inverting gain of 1000, two RC poles with buffers, then 100 kohm out to D
E1 a1 0 L 0 -1000
R1 a1 a2 1k
C1 a2 0 1.5915494e-6
E2 a3 0 a2 0 1
R2 a3 a4 1k
C2 a4 0 530.51648e-12
E3 a5 0 a4 0 1
Ro a5 D 100k
Cg L 0 5p
Vinj L D DC 0 AC 1
Iinj 0 L DC 0 AC 0

* THE SAME AMPLIFIER, OPENED BY AN INDUCTOR
* 1e12 H from Do to Lo, 1 F from Lo to the source: v(Lo) = 1, Do unloaded
E1o b1 0 Lo 0 -1000
R1o b1 b2 1k
C1o b2 0 1.5915494e-6
E2o b3 0 b2 0 1
R2o b3 b4 1k
C2o b4 0 530.51648e-12
E3o b5 0 b4 0 1
Roo b5 Do 100k
Cgo Lo 0 5p
Lbrk Do Lo 1e12
Cbrk Lo inj 1
Vold inj 0 DC 0 AC 1

.control
set num_threads=1
ac dec 40 1 100meg
write two_pole_acv.raw v(d) v(l) v(do) v(lo)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 100meg
write two_pole_aci.raw i(vinj)
.endc
.end
