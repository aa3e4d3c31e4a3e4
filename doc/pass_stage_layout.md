# Pass stage layout

![pass_stage layout](pass_stage_layout.png)

`make layout` draws it (layout/pass_stage.py, Magic in batch from the kit's device generators) and
writes the netlist that the benches simulate (layout/extract.py); `make layout-png` draws the
picture. 201.9 x 218.3 um; 43918 um^2 by the sign-off's count (`signoff run signoff/pass_stage.toml`).

## Fingers and replica placement

Every finger of the pass device MP, the sense replica MR, the clamp replica MRC and the wind-up
replica MZ is the same 3 um by 0.5 um finger. The kit's pfet_g5v0d10v5 is binned by width and shifts
its threshold at the corners by terms in 1/w, so a replica tracks the pass device only if its
fingers have the pass fingers' width. A 6 um replica split into two halves therefore takes 3 um
fingers everywhere: MP is 2000 fingers of 3 um (6 mm, as before), MR and MRC two fingers each, MZ
200.

The array is ten rows. Eight are one generator cell of 226 pass fingers each. The two middle rows
hold the replicas: the lower one is, left to right, a dummy, 48 pass fingers, half of MZ (100
fingers), one finger of MR, one of MRC, 48 pass fingers and a dummy; the upper one is its image
through the array's centre (cell order and source/drain strips reversed). MR's two fingers, MRC's
two fingers and MZ's two halves each sit at point-symmetric positions, so each device's centroid is
the array's centre and a linear gradient of threshold or oxide across the array cancels in each
replica's ratio to MP. Each row ends in a two-finger dummy cell with gate, source and drain on VIN.

The cascodes MC and MCC (8 fingers of 6 um, each in an n-well of its own on its source, 4 um from
any other well) lie in a band between the two middle rows, side by side at the array's centre,
between the replica fingers of the two rows (MR's two fingers are 39 um either side of the
centre). Each replica finger's drain strip runs on metal2 straight up or down to its lane (metal3)
in the band, under the cascodes, and the lane to MC's or MCC's source; the lanes also run to the
left margin, where DR and DC leave the block. Their place does not enter the ratio (MC and MCC pass
the replica current on, and the hold loop sets DR), but it sets the drains' wire: in the extraction
DR carries 67 fF and DC 65 fF, where with the cascodes under the array, reached through the left
margin, they carried 102 and 106 fF (the schematic's estimate is 0.1 pF). The clamp's diode NCD, an
NMOS, sits under the array, out of the PMOS array's wells.

Measured on the block alone (`signoff run signoff/pass_stage.toml`, bench `replica`, the five
corners): 1000 ISNS over the pass current is 0.9969 (ff_cold, 1 mA) to 0.9993 (ss_cold, 50 mA),
inside the row's 0.97 to 1.03.

## Straps and the output path's metal

Each source strip rises on metal2 to its row's VIN strap (metal3, 2 um) above the row; each drain
strip falls to its row's VOUT strap below it; MZ's drains pass under that strap to their own
line, and MR's and MRC's run to their lanes in the cascodes' band. The straps join two interleaved metal4 combs (fingers 8 um wide, 20 um pitch per net):
VIN's hang from a bar above the array, VOUT's rise from a bar below it. The bars are 22.1 um wide,
which carries the short-circuit limit of 150 mA at the kit's 6.8 mA/um for metal3 and metal4; every
other piece is checked the same way by the script (`python3 layout/pass_stage.py --straps`), with
the kit's DC current densities (average, Tj 90 C) of the sky130_fd_sc_hd technology LEF
(libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef): 2.8 mA/um on metal1 and metal2,
6.8 mA/um on metal3 and metal4, 0.29 mA per via1 cut and 0.48 mA per via2 or via3 cut. At 150 mA
the largest load is the bar's (150 of 150.3 mA); a comb finger of VOUT carries 16.7 of its
54.4 mA.

The metal resistance from each pin to the fingers, with the load spread evenly over the fingers:
the mean drop over the fingers per ampere. A comb finger is counted tap by tap, from the bar to
each row's strap, so the cascodes' band, a stretch with no strap, counts in full for the five rows
beyond it; every other piece is tapped evenly along its length and counts a third of its
end-to-end resistance; the bar is the port, joined along its length by the level above. VIN has
ten comb fingers, VOUT nine:

| piece | VIN nominal, mohm | VIN high, mohm | VOUT nominal, mohm | VOUT high, mohm |
|---|---|---|---|---|
| comb fingers (metal4) | 27.9 | 33.3 | 31.0 | 37.0 |
| straps (metal3) | 0.4 | 0.5 | 0.4 | 0.5 |
| strips (metal2 and metal1) | 2.4 | 2.8 | 2.4 | 2.8 |
| vias | 4.0 | 9.8 | 4.1 | 9.9 |
| total | 34.7 | 46.3 | 37.9 | 50.2 |

Sheet and via resistances from the same LEF files (nominal from __nom.tlef, the high corner from
__max.tlef): metal1 and metal2 0.125 and 0.145 ohm/sq, metal3 and metal4 0.047 and 0.056 ohm/sq.
At 50 mA the two paths drop 3.6 mV (nominal, 27 C). The extraction is capacitance only, so the
dropout deck (benches/dropout.sp) carries the high-corner values, 46.3 and 50.2 mohm, at its VIN
and VOUT pins with metal3's temperature coefficient (3.424e-3 /K, the kit's
sky130_fd_pr__model__r+c.model.spice): 6.4 mV at 125 C and 50 mA in the dropout row.
tests/test_pass_layout.py checks that the deck's values are the script's.
