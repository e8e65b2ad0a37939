nipslew model: transistor settling, falling and rising full-swing edges
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/panel_ladder.spice

.param small_mode=@SMALL_MODE@ small_load=@SMALL_LOAD@
.param top={vdd-0.2} bottom=0.2

vdd vdd 0 {vdd}

vdac dac 0 pwl(0 {top} 6u {top} 6.1u {bottom} 13.4u {bottom} 13.5u {top})
rdac dac inp 20k

vmode mode 0 {small_mode*vdd}
rmode mode small 10k
iref 0 iref 1u
rref iref 0 100meg

xbuffer vdd 0 inp out out small iref nipslew
xpanel out 0 panel_ladder sel={small_load}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(dac) v(out) i(vdd)
tran 2n 20.8u 0 10n
wrdata settle.dat v(dac) v(out) i(vdd)
.endc

.end
