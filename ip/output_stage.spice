* class-AB output with floating control and Miller compensation

.subckt output_stage pu pd out fb fd vabp vabn vdd vss

* floating class-AB control; each device sits in its own well at its
* source, as its replica in the bias block does. The nMOS carries 3.6 V
* drain-source, and its substrate (impact-ionisation) current grows as pd
* falls: into vss it was a negative conductance at pd that turned the
* open-loop gain negative at ff; its isolated p-well at pd keeps it
* between pu and pd
xpab pd vabp pu pu sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xnab pu vabn pd pd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* drivers; fingers as wide as the boost sense devices, because narrow 5 V
* devices carry far more current per width in weak inversion, and no
* shorter than 0.8 because at 0.5 the sense copy grows several times
* near either rail. The pMOS driver has 20 fingers at L = 0.8: its gate
* charge, moved on pu while the ladder's slow mode decays, set the tail
* after a rising edge with 40 fingers at L = 1, and L = 0.7 costs the
* open-loop gain
xpdrv out pu vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.8 nf=20 ad=12 as=12.6 pd=52 ps=54.6
xndrv out pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=40 ad=12 as=12.6 pd=64 ps=66

* miller capacitors into the cascode sources, each with a lead-zero
* resistor above the large-mode driver 1/gm; 24 x 24 um for the margin
* at ff_hot and vdd/2, where both pairs work (22 x 22 gave 43 deg once
* the boost's subtraction gates had diodes of their own)
xrzt out czt vss sky130_fd_pr__res_high_po_0p69 l=45
xcct fb czt sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrzb out czb vss sky130_fd_pr__res_high_po_0p69 l=45
xccb fd czb sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* snubber on out, 3 kOhm and 3 pF: with no ladder on out (hiz in the
* slice, or a bare pin) the drivers, the Miller capacitors above and the
* cascodes close an inner loop through pu and pd that peaks near 45 MHz.
* Above 18 MHz the snubber holds out at 3 kOhm, which keeps that peak under
* unity with nothing or 1 pF on out; a ladder's first section swamps it, so
* with a ladder it barely moves the margin or the settling
xrsn out sn vss sky130_fd_pr__res_high_po_0p69 l=5.3
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=24 l=62

.ends output_stage
