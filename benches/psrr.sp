nipslew psrr: follower at vdd/2 with a 1 V ac source on vdd
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0 iref_ua=1.0 mode_open=0

vdd vdd 0 dc {vdd} ac 1

* input
vdac dac 0 dc {vdd/2}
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
save v(out) v(vdd)
ac dec 20 1 100meg
let ratio = v(out)/v(vdd)
let re = real(ratio)
let im = imag(ratio)
wrdata psrr.dat re im
.endc

.end
