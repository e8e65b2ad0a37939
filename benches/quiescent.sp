nipslew quiescent: rest current at vdd/2 after one full-swing excursion
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0 iref_ua=1.0 mode_open=0
.param top={vdd-0.2} bottom=0.2 middle={vdd/2}

vdd vdd 0 {vdd}

* input
vdac dac 0 pwl(0 {middle} 2u {middle} 2.1u {top} 9.4u {top} 9.5u {bottom}
+ 16.8u {bottom} 16.9u {middle})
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
save i(vdd)
tran 2n 32.8u 0 10n
wrdata quiescent.dat i(vdd)
.endc

.end
