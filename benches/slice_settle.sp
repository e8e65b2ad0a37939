nipslew slice_settle: four lines on both columns, full then partial steps
.include ip/nipslew_pair.spice
.include benches/panel_ladder.spice
.include benches/gamma_references.spice

.param small_mode=0 small_load=0 share_mode=0 reference_ohm=0.25
.param line=7.4u start=4u edge=20n
.param window={share_mode > 0.5 ? (small_mode > 0.5 ? 0.25u : 1u) : 100n}

vdd vdd 0 {vdd}

xreferences gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 0 gamma_references
+ supply={vdd} source={reference_ohm}

* codes on both sides: 255 for two lines, then 128
vd0 sd0 0 pwl(0 {vdd} {start+2*line} {vdd} {start+2*line+edge} 0)
vd1 sd1 0 pwl(0 {vdd} {start+2*line} {vdd} {start+2*line+edge} 0)
vd2 sd2 0 pwl(0 {vdd} {start+2*line} {vdd} {start+2*line+edge} 0)
vd3 sd3 0 pwl(0 {vdd} {start+2*line} {vdd} {start+2*line+edge} 0)
vd4 sd4 0 pwl(0 {vdd} {start+2*line} {vdd} {start+2*line+edge} 0)
vd5 sd5 0 pwl(0 {vdd} {start+2*line} {vdd} {start+2*line+edge} 0)
vd6 sd6 0 pwl(0 {vdd} {start+2*line} {vdd} {start+2*line+edge} 0)
vd7 sd7 0 {vdd}
rdp0 sd0 dp0 1k
rdp1 sd1 dp1 1k
rdp2 sd2 dp2 1k
rdp3 sd3 dp3 1k
rdp4 sd4 dp4 1k
rdp5 sd5 dp5 1k
rdp6 sd6 dp6 1k
rdp7 sd7 dp7 1k
rdn0 sd0 dn0 1k
rdn1 sd1 dn1 1k
rdn2 sd2 dn2 1k
rdn3 sd3 dn3 1k
rdn4 sd4 dn4 1k
rdn5 sd5 dn5 1k
rdn6 sd6 dn6 1k
rdn7 sd7 dn7 1k

* line timing: hiz for the window from each line start, pol toggling in
* its middle; in share mode share rises with hiz, since the drivers hold
* the share gate until the column gates are open, and has fallen by the
* time hiz falls
vhiz shiz 0 pulse(0 {vdd} {start} {edge} {edge} {window-edge} {line})
rhiz shiz hiz 1k
vshare sshare 0 pulse(0 {share_mode*vdd} {start} {edge} {edge} {window-2*edge} {line})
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
save v(col_a) v(col_b) v(xslice.vinp) v(xslice.vinn) v(pol) v(vdd)
tran 5n 33.6u 0 20n
wrdata slice_settle.dat v(col_a) v(col_b) v(xslice.vinp) v(xslice.vinn) v(pol) v(vdd)
.endc

.end
