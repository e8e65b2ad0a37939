nipslew model: the boost's mirror node rd, its own current and what the sense devices pull
.include @HEADER@
.include @ROOT@/ip/bias.spice
.include @ROOT@/ip/tail_boost.spice
.include @ROOT@/ip/output_stage.spice

.param small_mode=@SMALL_MODE@ rest_pu=@REST_PU@ rest_pd=@REST_PD@ hold=@HOLD@
.csparam rest_pu={rest_pu}
.csparam rest_pd={rest_pd}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vmode small 0 {small_mode*vdd}
iref 0 iref 1u
rref iref 0 100meg

xbias iref small vbn vbp vcn vcp vabp vabn vlimp vsubn vsubp vdd 0 bias
xboost pu pd tn tp fa fb vsubn vsubp iref vlimp vdd 0 tail_boost
xout pu pd out fb fd vabp vabn vdd 0 output_stage

* output, tails and folding nodes held where the buffer holds them in a
* slewing edge; B is the current into tp
vout out 0 {vdd/2}
vtp tp 0 {vdd/2+1.2}
vtn tn 0 {vdd/2-1.0}
vfa fa 0 {vdd-0.4}
vfb fb 0 {vdd-0.4}
vfd fd 0 0.4

* the driver gates, at rest or one moved at a time as the class-AB control
* moves it
vpu pu 0 {rest_pu}
vpd pd 0 {rest_pd}

* the mirror node rd, held through 1 mOhm; hold is where the copies are
* off and the subtraction devices stay saturated
vrd grd 0 dc {hold} ac 0
rrd grd xboost.rd 1e-3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let source_end = rest_pu-1.2
let sink_end = rest_pd+1.2

* what the sense devices pull from rd against output current, one driver
* gate moved across 1.2 V, a full-swing edge's drive, at each output level:
* the pull follows the gate, and near a rail the driver that carries the
* current leaves saturation and needs more gate for the same current
let index = 0
foreach output @PULL_LEVELS@
  setplot const
  alter vout dc = $output
  dc vpu $&rest_pu $&source_end -0.01
  wrdata pull_source_{$&index}.dat i(vout) i(vrd)
  setplot const
  dc vpd $&rest_pd $&sink_end 0.01
  wrdata pull_sink_{$&index}.dat i(vout) i(vrd)
  setplot const
  let index = index + 1
end

* both gates at rest, rd swept: the current of rd's own devices into it,
* the boost, and rd's capacitance every 0.1 V
setplot const
let middle = supply/2
alter vout dc = $&middle
let low = supply-1.8
let high = supply-0.02
let level = low
let index = 0
dc vrd $&low $&high 0.02
wrdata node.dat v(xboost.rd) i(vrd) i(vtp)
alter @vrd[acmag] = 1
setplot const
while level < high + 1e-6
  alter vrd dc = $&level
  ac lin 1 1e6 1e6
  let capacitance = -imag(i(vrd))/(2*pi*frequency)
  wrdata node_ac_{$&index}.dat capacitance
  setplot const
  let level = level + 0.1
  let index = index + 1
end
.endc

.end
