nipslew powerup: supply ramp from 0 with the input at vdd/2
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0 iref_ua=1.0 mode_open=0

vdd vdd 0 pwl(0 0 20u {vdd})

* input divider across the supply
rupper vdd inp 200k
rlower inp 0 200k

* mode follows the supply
* mode_open leaves the pin on 1e15 Ohm, an open pin for the pull-down
emode mode 0 vdd 0 {small_mode}
rmode mode small {mode_open > 0.5 ? 1e15 : 10k}

iref 0 iref {iref_ua*1u}
rref iref 0 100meg

xbuffer vdd 0 inp out out small iref nipslew
xpanel out 0 panel_ladder sel={small_load}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(inp) v(out)
tran 10n 40u 0 20n
wrdata powerup.dat v(inp) v(out)
.endc

.end
