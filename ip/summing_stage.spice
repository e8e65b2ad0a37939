* folded-cascode summing stage with floating current source

.subckt summing_stage fa fb fc fd pu pd vbp vcp vcn vfp vfn vdd vss

* top sources, five bias units (1.25 uA large), one unit more than the
* n tail; long L for a high overdrive, so their mismatch refers little
* to the input
xptopa fa vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 nf=5 ad=1.8 as=1.8 pd=9.6 ps=9.6
xptopb fb vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 nf=5 ad=1.8 as=1.8 pd=9.6 ps=9.6

* top cascodes
xpcasa pm vcp fa vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
xpcasb pu vcp fb vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=4 ad=4.8 as=4.8 pd=17.2 ps=17.2

* floating current source, biased and drawn like the class-AB pair, each
* device in its own well at its source as there: with the pMOS well at
* vdd and the nMOS body at vss, pm stood a body effect away from pu, and
* the top cascodes' output conductance turned that into a 4.7 mV static
* error at 0.2 V at ff_hot in small mode
xpfloat nm vfp pm pm sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xnfloat pm vfn nm nm sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* bottom cascodes, wide so that boosted currents keep the mirror drains up
xncasa nm vcn fc vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
xncasb pd vcn fd vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=4 ad=4.8 as=4.8 pd=17.2 ps=17.2

* bottom mirror, gate from the cascode drain, short enough to sink both
* boosted tails at 0.3 V of drain; 24 um2 a device: the gate charge of
* 4/12 devices, moved as the boosted branch current decays after each
* edge, had to come from the input pairs and left most of the tail
xnmira fc nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 nf=2 ad=1.8 as=1.8 pd=7.2 ps=7.2
xnmirb fd nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 nf=2 ad=1.8 as=1.8 pd=7.2 ps=7.2

.ends summing_stage
