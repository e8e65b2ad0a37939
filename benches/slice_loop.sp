nipslew slice_loop: each buffer's loop broken at its feedback, column and sense gates inside it
.include ip/nipslew_pair.spice
.include benches/nipslew_pair_open.spice
.include benches/panel_ladder.spice
.include benches/gamma_references.spice

.param small_mode=0 small_load=0 reference_ohm=0.25 code=128 hiz_high=0 hiz_only=0
.csparam supply={vdd}
.csparam only_hiz={hiz_only}

vdd vdd 0 {vdd}

xreferences gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 0 gamma_references
+ supply={vdd} source={reference_ohm}

* the code on both sides, bit k of it at vdd
vd0 sd0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 sd1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 sd2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 sd3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 sd4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 sd5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 sd6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd7 sd7 0 {vdd*(floor(code/128)-2*floor(code/256))}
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

* pol low: the positive buffer drives col_a, the negative one col_b; pol
* high uses the twin gates into the twin ladder, so it is not repeated
vpol spol 0 0
rpol spol pol 1k
vhiz shiz 0 {hiz_high*vdd}
rhiz shiz hiz 1k
vshare sshare 0 0
rshare sshare share 1k

vmode mode 0 {small_mode*vdd}
rmode mode small 10k
irefp 0 iref_p 1u
rrefp iref_p 0 100meg
irefn 0 iref_n 1u
rrefn iref_n 0 100meg

* loop breaks, by Middlebrook's double injection: a series source between
* each buffer's feedback net and its inn injects a voltage, a shunt source
* into inn a current, one at a time, so that the loop gain holds however
* the local gate's resistance compares with inn's capacitance. At dc inn
* equals fb exactly, so any operating point, the transient fallback's too,
* holds the loop closed (an inductor of 1 GH as the break held inn near its
* start through the fallback's 50 us). Both loops take the signal at once,
* since the off gates between them couple them 80 dB below the loop
vinjp innp fbp dc 0 ac 1
vinjn innn fbn dc 0 ac 1
iinjp 0 innp dc 0 ac 0
iinjn 0 innn dc 0 ac 0

xslice vdd 0 iref_p iref_n small gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ gn8 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 pol hiz share col_a col_b
+ fbp innp fbn innn nipslew_pair_open
xpanela col_a 0 panel_ladder sel={small_load}
xpanelb col_b 0 panel_ladder sel={small_load}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* each case starts its operating point afresh: from the last case's
* solution the hiz case once converged to a false point that parted inn
* from fb, and a loop gain far below its low-frequency value shows it.
* 100 points a decade resolve a peak a few megahertz wide near 50 MHz
set states = ( 0 1 )
if only_hiz > 0.5
  set states = ( 1 )
end
foreach code 0 128
  foreach high $states
    alterparam code = $code
    alterparam hiz_high = $high
    reset
    alter @vinjp[acmag] = 1
    alter @vinjn[acmag] = 1
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    ac dec 100 1 1g
    let voltage_p = -v(fbp)/v(innp)
    let voltage_n = -v(fbn)/v(innn)
    set first = $curplot
    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    ac dec 100 1 1g
    * the current from fb into inn over the current into inn, negated
    let current_p = i(vinjp)/(1 - i(vinjp))
    let current_n = i(vinjn)/(1 - i(vinjn))
    let loop_p = ({$first}.voltage_p*current_p - 1)/({$first}.voltage_p + current_p + 2)
    let loop_n = ({$first}.voltage_n*current_n - 1)/({$first}.voltage_n + current_n + 2)
    let re = -real(loop_p)
    let im = -imag(loop_p)
    wrdata loop_p_hiz{$high}_{$code}.dat re im
    let re = -real(loop_n)
    let im = -imag(loop_n)
    wrdata loop_n_hiz{$high}_{$code}.dat re im
    destroy all
  end
end
.endc

.end
