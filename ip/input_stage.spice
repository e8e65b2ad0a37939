* complementary input pairs with their main tails

.subckt input_stage inp inn fa fb fc fd tn tp vbn vbp vsteer vdd vss

* n pair, two units a side for the common-centroid array; 200 um2 a
* side, for transconductance at the boosted tail currents that follow
* a rising edge
xninp1 fb inp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2
xninp2 fb inp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2
xninn1 fa inn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2
xninn2 fa inn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2

* n tail, four bias units (1 uA large, 2.5 uA small)
xntail tn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=4 ad=1.2 as=1.5 pd=7 ps=8.6

* steering pair: below about 1.1 V of common mode it takes the n tail
* and keeps drawing half of it from each top node, so the summing
* branches and the class-AB quiescent current do not jump there; long
* and narrow for a high overdrive, since its split refers to the input
* through the p pair alone
xnsteera fa vsteer tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xnsteerb fb vsteer tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* p pair in its own well at tp, 200 um2 a side for the 12 mV um pMOS mismatch
xpinp1 fd inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2
xpinp2 fd inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2
xpinn1 fc inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2
xpinn2 fc inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 nf=2 ad=12 as=12 pd=41.2 ps=41.2

* p tail, four bias units
xptail tp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 nf=4 ad=1.2 as=1.5 pd=7 ps=8.6

.ends input_stage
