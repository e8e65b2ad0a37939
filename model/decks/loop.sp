nipslew model: follower loop broken at inn, three common modes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/panel_ladder.spice

.param small_mode=@SMALL_MODE@ small_load=@SMALL_LOAD@
.csparam supply={vdd}

vdd vdd 0 {vdd}

vcommon common 0 dc 0.2
rcommon common inp 20k

* loop break: the inductor closes the loop at dc, the capacitor injects the
* test signal at inn; vshift moves inn against out at dc with inp held
vshift out shifted dc 0
lbreak shifted inn 1g
cbreak inn injection 1
vinjection injection 0 dc 0 ac 1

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

let levels = vector(3)
let levels[0] = 0.2
let levels[1] = supply/2
let levels[2] = supply-0.2
let index = 0
foreach name bottom mid top
  setplot const
  let level = levels[index]
  let index = index + 1
  alter vcommon dc = $&level

  ac dec 20 1 1g
  let ratio = v(out)/v(inn)
  let re = real(ratio)
  let im = imag(ratio)
  wrdata loop_{$name}.dat re im

  * 1 - T is formed here so that its digits survive
  tf v(out) vshift
  let rest = 1 - transfer_function
  wrdata loop_dc_{$name}.dat rest
end
.endc

.end
