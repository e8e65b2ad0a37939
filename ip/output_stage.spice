* class-AB output with floating control and Miller compensation

.subckt output_stage pu pd out fb fd vabp vabn vdd vss

* floating class-AB control; the pMOS sits in its own well at pu, as
* its replica in the bias block does
xpab pd vabp pu pu sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xnab pu vabn pd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* drivers, about 10 uA quiescent in large mode for the small-ladder
* margin; fingers as wide as the boost sense devices, because narrow 5 V
* devices carry far more current per width in weak inversion, and L = 1
* because at 0.5 the sense copy grows several times near either rail
xpdrv out pu vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=40 ad=24 as=25 pd=104 ps=107
xndrv out pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=40 ad=12 as=12.6 pd=64 ps=66

* miller capacitors into the cascode sources, each with a lead-zero
* resistor above the large-mode driver 1/gm
xrzt out czt vss sky130_fd_pr__res_high_po_0p69 l=45
xcct fb czt sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrzb out czb vss sky130_fd_pr__res_high_po_0p69 l=45
xccb fd czb sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends output_stage
