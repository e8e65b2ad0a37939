nipslew slice_charge: white pattern, three plain-mode lines then three share-mode lines
.include ip/nipslew_pair.spice
.include benches/panel_ladder.spice
.include benches/gamma_references.spice

.param small_mode=0 small_load=0 reference_ohm=0.25
.param line=7.4u start=4u edge=20n plain=100n
.param window={small_mode > 0.5 ? 0.25u : 1u}

vdd vdd 0 {vdd}

* the strings draw from the reference sources, never from vdd
xreferences gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 0 gamma_references
+ supply={vdd} source={reference_ohm}

* code 255 on both sides
vcode scode 0 {vdd}
rdp0 scode dp0 1k
rdp1 scode dp1 1k
rdp2 scode dp2 1k
rdp3 scode dp3 1k
rdp4 scode dp4 1k
rdp5 scode dp5 1k
rdp6 scode dp6 1k
rdp7 scode dp7 1k
rdn0 scode dn0 1k
rdn1 scode dn1 1k
rdn2 scode dn2 1k
rdn3 scode dn3 1k
rdn4 scode dn4 1k
rdn5 scode dn5 1k
rdn6 scode dn6 1k
rdn7 scode dn7 1k

* line timing: plain windows in lines 1 to 3, share windows in lines 4 to 6,
* pol toggling in the middle of each window; share rises with hiz, since the
* drivers hold the share gate until the column gates are open, and has
* fallen by the time hiz falls
vhiz shiz 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+plain} {vdd} {start+plain+edge} 0
+ {start+line} 0 {start+line+edge} {vdd} {start+line+plain} {vdd} {start+line+plain+edge} 0
+ {start+2*line} 0 {start+2*line+edge} {vdd} {start+2*line+plain} {vdd} {start+2*line+plain+edge} 0
+ {start+3*line} 0 {start+3*line+edge} {vdd} {start+3*line+window} {vdd} {start+3*line+window+edge} 0
+ {start+4*line} 0 {start+4*line+edge} {vdd} {start+4*line+window} {vdd} {start+4*line+window+edge} 0
+ {start+5*line} 0 {start+5*line+edge} {vdd} {start+5*line+window} {vdd} {start+5*line+window+edge} 0)
rhiz shiz hiz 1k
vshare sshare 0 pwl(0 0
+ {start+3*line} 0 {start+3*line+edge} {vdd} {start+3*line+window-edge} {vdd} {start+3*line+window} 0
+ {start+4*line} 0 {start+4*line+edge} {vdd} {start+4*line+window-edge} {vdd} {start+4*line+window} 0
+ {start+5*line} 0 {start+5*line+edge} {vdd} {start+5*line+window-edge} {vdd} {start+5*line+window} 0)
rshare sshare share 1k
vpol spol 0 pwl(0 0 {start+plain/2-edge/2} 0 {start+plain/2+edge/2} {vdd}
+ {start+line+plain/2-edge/2} {vdd} {start+line+plain/2+edge/2} 0
+ {start+2*line+plain/2-edge/2} 0 {start+2*line+plain/2+edge/2} {vdd}
+ {start+3*line+window/2-edge/2} {vdd} {start+3*line+window/2+edge/2} 0
+ {start+4*line+window/2-edge/2} 0 {start+4*line+window/2+edge/2} {vdd}
+ {start+5*line+window/2-edge/2} {vdd} {start+5*line+window/2+edge/2} 0)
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
save i(vdd) v(share) v(vdd)
tran 5n 48.4u 0 20n
wrdata slice_charge.dat i(vdd) v(share) v(vdd)
.endc

.end
