nipslew loop: follower loop broken at inn, five common modes
.include ip/nipslew.spice
.include benches/panel_ladder.spice

.param small_mode=0 small_load=0 iref_ua=1.0 mode_open=0 source_ohm=20k ladder=1 bare_cap=0
.csparam supply={vdd}

vdd vdd 0 {vdd}

* common mode
vcommon common 0 dc 0.3
rcommon common inp {source_ohm}

* loop break: the inductor closes the loop at dc, the capacitor injects the
* test signal at inn; vshift moves inn against out at dc with inp held
vshift out shifted dc 0
lbreak shifted inn 1g
cbreak inn injection 1
vinjection injection 0 dc 0 ac 1

* mode and reference
* mode_open leaves the pin on 1e15 Ohm, an open pin for the pull-down
vmode mode 0 {small_mode*vdd}
rmode mode small {mode_open > 0.5 ? 1e15 : 10k}
iref 0 iref {iref_ua*1u}
rref iref 0 100meg

xbuffer vdd 0 inp inn out small iref nipslew
* ladder = 0 leaves out with bare_cap alone, for the crossings
rpanel out panel {ladder > 0.5 ? 1m : 1e12}
xpanel panel 0 panel_ladder sel={small_load}
cbare out 0 {max(bare_cap, 1e-18)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* tf writes nothing while a save list is set, so everything is kept

let levels = vector(5)
let levels[0] = 0.2
let levels[1] = 0.3
let levels[2] = supply/2
let levels[3] = supply-0.3
let levels[4] = supply-0.2
let index = 0
foreach mode bottom low mid high top
  let level = levels[index]
  alter vcommon dc = $&level

  ac dec 100 1 1g
  let ratio = v(out)/v(inn)
  let re = real(ratio)
  let im = imag(ratio)
  wrdata loop_{$mode}.dat re im

  * dc gain at fixed common mode: out against the source between out and
  * inn with inp held, linearised at the operating point; 1 - T is formed
  * here so that its digits survive
  tf v(out) vshift
  let rest = 1 - transfer_function
  wrdata loop_dc_{$mode}.dat rest
  let index = index + 1
end
.endc

.end
