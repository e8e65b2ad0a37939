nipslew loop: follower loop broken at inn, three common modes
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0
.csparam supply={vdd}

vdd vdd 0 {vdd}

* common mode
vcommon common 0 dc 0.3
rcommon common inp 20k

* loop break: the inductor closes the loop at dc, the capacitor injects the test signal at inn
lbreak out inn 1g
cbreak inn injection 1
vinjection injection 0 dc 0 ac 1

* mode and reference
vmode mode 0 {small_mode*vdd}
rmode mode small 10k
iref 0 iref 1u
rref iref 0 100meg

xbuffer vdd 0 inp inn out small iref nipslew
xpanel out 0 panel_ladder sel={small_load}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(inn)

let middle = supply/2
let high = supply-0.3

alter vcommon dc = 0.3
ac dec 20 1 1g
let ratio = v(out)/v(inn)
let re = real(ratio)
let im = imag(ratio)
wrdata loop_low.dat re im

alter vcommon dc = $&middle
ac dec 20 1 1g
let ratio = v(out)/v(inn)
let re = real(ratio)
let im = imag(ratio)
wrdata loop_mid.dat re im

alter vcommon dc = $&high
ac dec 20 1 1g
let ratio = v(out)/v(inn)
let re = real(ratio)
let im = imag(ratio)
wrdata loop_high.dat re im
.endc

.end
