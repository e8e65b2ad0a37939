nipslew slice_every_code: every code of both paths at the pins, 32 codes a run and the code
* before them, so that every step between two codes is read; the loop ends
* half a code past the last, since the .csparam arrives a rounding short of it
.include ip/nipslew_pair.spice
.include benches/panel_ladder.spice
.include benches/gamma_references.spice

.param small_mode=0 small_load=0 reference_ohm=0.25 block=0
.csparam supply={vdd}
.csparam first={max(32*block-1, 0)}
.csparam last={32*block+31}

vdd vdd 0 {vdd}

xreferences gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 0 gamma_references
+ supply={vdd} source={reference_ohm}

* codes, both sides alike, one operating point a code
vdp0 sdp0 0 dc 0
vdp1 sdp1 0 dc 0
vdp2 sdp2 0 dc 0
vdp3 sdp3 0 dc 0
vdp4 sdp4 0 dc 0
vdp5 sdp5 0 dc 0
vdp6 sdp6 0 dc 0
vdp7 sdp7 0 dc 0
rdp0 sdp0 dp0 1k
rdp1 sdp1 dp1 1k
rdp2 sdp2 dp2 1k
rdp3 sdp3 dp3 1k
rdp4 sdp4 dp4 1k
rdp5 sdp5 dp5 1k
rdp6 sdp6 dp6 1k
rdp7 sdp7 dp7 1k
rdn0 sdp0 dn0 1k
rdn1 sdp1 dn1 1k
rdn2 sdp2 dn2 1k
rdn3 sdp3 dn3 1k
rdn4 sdp4 dn4 1k
rdn5 sdp5 dn5 1k
rdn6 sdp6 dn6 1k
rdn7 sdp7 dn7 1k

* pol low: the positive path drives col_a, the negative path col_b
vpol spol 0 dc 0
rpol spol pol 1k
vhiz shiz 0 dc 0
rhiz shiz hiz 1k
vshare sshare 0 dc 0
rshare sshare share 1k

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

let code = first
while code < last + 0.5
  let bit = 0
  foreach source vdp0 vdp1 vdp2 vdp3 vdp4 vdp5 vdp6 vdp7
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter $source dc = $&level
    let bit = bit + 1
  end
  op
  let at = code
  wrdata codes_{$&at}.dat v(col_a) v(col_b) v(gp0) v(gp8) v(gn0) v(gn8)
  let code = code + 1
end
.endc

.end
