nipslew model: transistor settling over alternating full-swing lines from rest at 0.2 V
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/panel_ladder.spice

.param small_mode=0 small_load=0
.param top={vdd-0.2} bottom=0.2
.csparam top={top}
.csparam bottom={bottom}

vdd vdd 0 {vdd}

* the source: at rest at bottom, then a full-swing edge each line, rising
* first; model/bench.py writes its points from LINES_* there
vdac dac 0 pwl(@PWL@)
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
save v(dac) v(out)
tran 2n @STOP@ 0 10n
wrdata lines.dat v(dac) v(out)

* static output at both input levels
alter vdac dc = $&bottom
op
wrdata lines_bottom.dat v(dac) v(out)
alter vdac dc = $&top
op
wrdata lines_top.dat v(dac) v(out)
.endc

.end
