nipslew offset: output minus input at three common modes
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0 iref_ua=1.0 mode_open=0
.csparam supply={vdd}

vdd vdd 0 {vdd}

* input
vdac dac 0 dc 0.3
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
save v(inp) v(out) i(vdd)

let middle = supply/2
let high = supply-0.3

alter vdac dc = 0.3
tran 10n 2u 0 20n
wrdata offset_low.dat v(inp) v(out) i(vdd)

alter vdac dc = $&middle
tran 10n 2u 0 20n
wrdata offset_mid.dat v(inp) v(out) i(vdd)

alter vdac dc = $&high
tran 10n 2u 0 20n
wrdata offset_high.dat v(inp) v(out) i(vdd)
.endc

.end
