* deliberate stand-in for the open slice: each buffer is 80 dB with one pole
* at 100 Hz behind 20 kOhm, and its inn is 5 pF to ground, so the loop gain
* has a second pole at 1.59 MHz that a voltage injection alone misreads
.subckt nipslew_pair_open vdd_rail vss iref_p iref_n small gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1
+ gn2 gn3 gn4 gn5 gn6 gn7 gn8 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 pol
+ hiz share col_a col_b fbp innp fbn innn
bgainp gainp 0 v = -1e4*v(innp)
rpolep gainp polep 1k
cpolep polep 0 1.5915494u
eoutp drivep 0 polep 0 1
routp drivep fbp 20k
cinp innp 0 5p
bgainn gainn 0 v = -1e4*v(innn)
rpolen gainn polen 1k
cpolen polen 0 1.5915494u
eoutn driven 0 polen 0 1
routn driven fbn 20k
cinn innn 0 5p
rcola col_a 0 1meg
rcolb col_b 0 1meg
.ends nipslew_pair_open
