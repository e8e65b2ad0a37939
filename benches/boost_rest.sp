nipslew boost_rest: the boost's summed remainder and the driver currents at rest
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0 iref_ua=1.0 mode_open=0
.csparam supply={vdd}

vdd vdd 0 {vdd}

* input
vdac dac 0 dc 0.2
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
save i(vdd) @m.xbuffer.xboost.xprest.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xbuffer.xout.xndrv.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbuffer.xout.xpdrv.msky130_fd_pr__pfet_g5v0d10v5[id]

let levels = vector(5)
let levels[0] = 0.2
let levels[1] = 0.3
let levels[2] = supply/2
let levels[3] = supply-0.3
let levels[4] = supply-0.2
let index = 0
foreach mode bottom low mid high top
  let level = levels[index]
  alter vdac dc = $&level
  tran 10n 2u 0 20n
  let boost = @m.xbuffer.xboost.xprest.msky130_fd_pr__pfet_g5v0d10v5[id]
  let ndrv = @m.xbuffer.xout.xndrv.msky130_fd_pr__nfet_g5v0d10v5[id]
  let pdrv = @m.xbuffer.xout.xpdrv.msky130_fd_pr__pfet_g5v0d10v5[id]
  wrdata boost_{$mode}.dat i(vdd) boost ndrv pdrv
  let index = index + 1
end
.endc

.end
