* adaptive tail boost

* one boost copy chain, four fingers in series
.subckt boost_copy d rd vdd
xp1 s1 rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=2.7 as=2.7 pd=10.2 ps=10.2
xp2 s2 rd s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=2.7 as=2.7 pd=10.2 ps=10.2
xp3 s3 rd s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=2.7 as=2.7 pd=10.2 ps=10.2
xp4 d rd s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=2 ad=2.7 as=2.7 pd=10.2 ps=10.2
.ends boost_copy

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

* B into the p tail
xptp tp rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* B into each top folding node; a full B on both top nodes keeps a
* one-sided n pair from starving the summing stage. A difference between
* the two copies is an offset while the ladder's slow tail holds B on, so
* each copy is four chains of four 4.5/2 um fingers in series (144 um2),
* which keep the diode's ratio (0.93 to 0.95 B at 30 to 100 uA out) where
* one long device of that area loses it to the threshold's roll-off at
* L = 2 um
xpfa1 fa rd vdd boost_copy
xpfa2 fa rd vdd boost_copy
xpfa3 fa rd vdd boost_copy
xpfa4 fa rd vdd boost_copy
xpfb1 fb rd vdd boost_copy
xpfb2 fb rd vdd boost_copy
xpfb3 fb rd vdd boost_copy
xpfb4 fb rd vdd boost_copy

* B out of the n tail
xpnx nx rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xnnx nx nx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xntn tn nx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

.ends tail_boost
