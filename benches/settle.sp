nipslew settle: falling and rising full-swing edges from rest at vdd-0.2
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0 iref_ua=1.0 mode_open=0
.param top={vdd-0.2} bottom=0.2
.csparam top={top}
.csparam bottom={bottom}

vdd vdd 0 {vdd}

* input
vdac dac 0 pwl(0 {top} 6u {top} 6.1u {bottom} 13.4u {bottom} 13.5u {top})
rdac dac inp 20k

* mode and reference
* mode_open leaves the pin on 1e15 Ohm, an open pin for the pull-down
vmode mode 0 {small_mode*vdd}
rmode mode small {mode_open > 0.5 ? 1e15 : 10k}
iref 0 iref {iref_ua*1u}
rref iref 0 100meg

xbuffer vdd 0 inp out out small iref nipslew
xpanel out 0 panel_ladder sel={small_load}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(dac) v(out) i(vdd)
tran 2n 26.8u 0 10n
wrdata settle.dat v(dac) v(out) i(vdd)

* static output at both input levels, same sample
alter vdac dc = $&bottom
op
wrdata settle_bottom.dat v(dac) v(out)
alter vdac dc = $&top
op
wrdata settle_top.dat v(dac) v(out)
.endc

.end
