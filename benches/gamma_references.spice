.subckt gamma_references gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gnd
+ supply=5 source=0.25
.param lsb={(supply/2-0.3)/255}
.param positive={supply/2+0.1} negative={supply/2-0.1}

* the chip's gamma buffers: a few ohms at dc, so that the string current
* through the end references costs a small fraction of an LSB
vp0 p0 gnd {positive}
vp1 p1 gnd {positive+32*lsb}
vp2 p2 gnd {positive+64*lsb}
vp3 p3 gnd {positive+96*lsb}
vp4 p4 gnd {positive+128*lsb}
vp5 p5 gnd {positive+160*lsb}
vp6 p6 gnd {positive+192*lsb}
vp7 p7 gnd {positive+224*lsb}
vp8 p8 gnd {positive+255*lsb}
rp0 p0 gp0 {source}
rp1 p1 gp1 {source}
rp2 p2 gp2 {source}
rp3 p3 gp3 {source}
rp4 p4 gp4 {source}
rp5 p5 gp5 {source}
rp6 p6 gp6 {source}
rp7 p7 gp7 {source}
rp8 p8 gp8 {source}

vn0 n0 gnd {negative}
vn1 n1 gnd {negative-32*lsb}
vn2 n2 gnd {negative-64*lsb}
vn3 n3 gnd {negative-96*lsb}
vn4 n4 gnd {negative-128*lsb}
vn5 n5 gnd {negative-160*lsb}
vn6 n6 gnd {negative-192*lsb}
vn7 n7 gnd {negative-224*lsb}
vn8 n8 gnd {negative-255*lsb}
rn0 n0 gn0 {source}
rn1 n1 gn1 {source}
rn2 n2 gn2 {source}
rn3 n3 gn3 {source}
rn4 n4 gn4 {source}
rn5 n5 gn5 {source}
rn6 n6 gn6 {source}
rn7 n7 gn7 {source}
rn8 n8 gn8 {source}
.ends gamma_references
