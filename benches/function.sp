nipslew function: twelve lines of mixed steps with a mode change at line 7
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0
.param top={vdd-0.2} bottom=0.2 middle={vdd/2} gray=0.018

vdd vdd 0 {vdd}

* input, one level a line
vdac dac 0 pwl(0 {middle}
+ 2u {middle} 2.1u {bottom}
+ 9.4u {bottom} 9.5u {top}
+ 16.8u {top} 16.9u {bottom}
+ 24.2u {bottom} 24.3u {bottom+0.1}
+ 31.6u {bottom+0.1} 31.7u {middle}
+ 39u {middle} 39.1u {middle+gray}
+ 46.4u {middle+gray} 46.5u {middle}
+ 53.8u {middle} 53.9u {top-0.1}
+ 61.2u {top-0.1} 61.3u {top}
+ 68.6u {top} 68.7u {bottom}
+ 76u {bottom} 76.1u {top}
+ 83.4u {top} 83.5u {middle})
rdac dac inp 20k

* large to small mode at line 7
vmode mode 0 pwl(0 0 46.4u 0 46.5u {vdd})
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
tran 2n 90.8u 0 10n
wrdata function.dat v(dac) v(out)
.endc

.end
