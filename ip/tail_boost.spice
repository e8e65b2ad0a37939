* adaptive tail boost

.subckt tail_boost pu pd tn tp fa fb vsubn vsubp vlimn vlimp vdd vss

* sense devices, one driver finger each (1/20 pMOS, 1/40 nMOS)
xpsense ru pu psrc vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xnsense rd pd nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* limiters, set from the fixed reference so they do not grow in small
* mode; an unlimited boost floods the bottom mirror with p-tail current
* after an undershoot and latches the output low
* the pMOS one of two fingers: with 1/20 sense a third one sped up the
* rising edge beyond what the real-number model follows (19% apart)
xplimit psrc vlimp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xnlimit nsrc vlimn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* subtraction, two bias units each: 1.7 times the sense rest current,
* about two sigma of sense threshold mismatch; a third unit makes the
* boost miss the ladder's slow tail
xnsub ru vsubn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=2 ad=0.6 as=1.2 pd=3.6 ps=6.4
xpsub rd vsubp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=2 ad=0.6 as=1.2 pd=3.6 ps=6.4

* pull-up remainder, turned into the pull-down remainder node
xnrestu ru ru vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xncross rd ru vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* summed remainder B; the mirror is one 4 um finger a device, because the
* pMOS bin of 1 to 3 um fingers at L = 2 to 4 um carries five times the
* current at 4.5 V of drain that it carries at 1 V
xprest rd rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* B into the p tail and into each top folding node; a full B on both
* top nodes keeps a one-sided n pair from starving the summing stage
xptp tp rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpfa fa rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpfb fb rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* B out of the n tail
xpnx nx rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xnnx nx nx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xntn tn nx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

.ends tail_boost
