.subckt panel_ladder in gnd sel=0
.param resistance={sel > 0.5 ? 300 : 1700}
.param capacitance={sel > 0.5 ? 20e-12 : 60e-12}
r1 in n1 {resistance}
c1 n1 gnd {capacitance}
r2 n1 n2 {resistance}
c2 n2 gnd {capacitance}
r3 n2 n3 {resistance}
c3 n3 gnd {capacitance}
r4 n3 n4 {resistance}
c4 n4 gnd {capacitance}
r5 n4 n5 {resistance}
c5 n5 gnd {capacitance}
.ends
