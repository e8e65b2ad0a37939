* bias from the reference current, with the panel-mode switch

.subckt bias iref small vbn vbp vcn vcp vabp vabn vlimp vsubn vsubp vdd vss

* reference diode, four units of 0.25 uA, drawn as four 1 um fingers like
* every copy: a single 4 um finger gave about 10% less current per unit
xnref iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* open-pin pull-down, about 50 nA by ratio, from two long devices in series
xnpull1 small iref npull vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=1.9 ps=1.9
xnpull2 npull iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=1.9 ps=1.9

* mode inverter
xpinv smallb small vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xninv smallb small vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* master branch: one unit, plus 1.5 units in small mode
xnmaster vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xnextra nswitch iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.9 as=0.9 pd=4.2 ps=4.2
xpswitch nswitch smallb vbp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpvbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* n tail and subtraction gate
xpvbn vbn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xnvbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* the boost's subtraction gates, one unit each on a diode of their own:
* on the shared vbn and vbp the subtraction devices, which leave
* saturation whenever the sense current falls below them, kicked the
* input tails by 11 mV and left a bump of 1.7 mV in the settling tail
xpvsn vsubn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xnvsn vsubn vsubn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xnvsp vsubp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpvsp vsubp vsubp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* cascode gates, one overdrive above the cascode gate-source voltage
xpvcn vcn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xnvcn vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xnvcp vcp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpvcp vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2

* boost limiter gate, from the reference alone so it does not follow the mode
xnvlim vlimp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpvlim vlimp vlimp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* class-AB loops: one driver finger under a control replica
xnvabp vabp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpabrep pabrep pabrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpabctl vabp vabp pabrep pabrep sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpvabn vabn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
* the n control replica in its own p-well at nabrep, as the floating nMOS
* sits in one at pd: left with its body at vss, its body effect put the
* large-mode rest current at 116 uA at tt
xnabctl vabn vabn nabrep nabrep sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xnabrep nabrep nabrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends bias
