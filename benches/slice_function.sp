nipslew slice_function: twelve lines of seeded random codes in share mode
.include ip/nipslew_pair.spice
.include benches/panel_ladder.spice
.include benches/gamma_references.spice
.include benches/slice_function_codes.spice

.param small_mode=0 small_load=0 reference_ohm=0.25
.param line=7.4u start=4u edge=20n
.param window={small_mode > 0.5 ? 0.25u : 1u}

vdd vdd 0 {vdd}

xreferences gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 0 gamma_references
+ supply={vdd} source={reference_ohm}

* share-mode lines: hiz for the window, pol toggling in its middle; share
* rises with hiz, since the drivers hold the share gate until the column
* gates are open, and has fallen by the time hiz falls
vhiz shiz 0 pulse(0 {vdd} {start} {edge} {edge} {window-edge} {line})
rhiz shiz hiz 1k
vshare sshare 0 pulse(0 {vdd} {start} {edge} {edge} {window-2*edge} {line})
rshare sshare share 1k
vpol spol 0 pulse(0 {vdd} {start+window/2-edge/2} {edge} {edge} {line-edge} {2*line})
rpol spol pol 1k

vmode mode 0 {small_mode*vdd}
rmode mode small 10k
irefp 0 iref_p 1u
rrefp iref_p 0 100meg
irefn 0 iref_n 1u
rrefn iref_n 0 100meg

xslice vdd 0 iref_p iref_n small gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ gn8 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 pol hiz share col_a col_b
+ nipslew_pair
xpanela col_a 0 panel_ladder sel={small_load}
xpanelb col_b 0 panel_ladder sel={small_load}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(col_a) v(col_b) v(pol) v(vdd) v(gp0) v(gp8) v(gn0) v(gn8)
+ v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7)
tran 5n 92.8u 0 20n
wrdata slice_function.dat v(col_a) v(col_b) v(pol) v(vdd) v(gp0) v(gp8) v(gn0) v(gn8)
+ v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7)
.endc

.end
