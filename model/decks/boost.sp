nipslew model: tail boost against output current, pu and pd driven
.include @HEADER@
.include @ROOT@/ip/bias.spice
.include @ROOT@/ip/tail_boost.spice
.include @ROOT@/ip/output_stage.spice

.param small_mode=@SMALL_MODE@ rest_pu=@REST_PU@ rest_pd=@REST_PD@
.csparam rest_pu={rest_pu}
.csparam rest_pd={rest_pd}

vdd vdd 0 {vdd}
vmode small 0 {small_mode*vdd}
iref 0 iref 1u
rref iref 0 100meg

xbias iref small vbn vbp vcn vcp vabp vabn vlimp vsubn vsubp vdd 0 bias
xboost pu pd tn tp fa fb vsubn vsubp iref vlimp vdd 0 tail_boost
xout pu pd out fb fd vabp vabn vdd 0 output_stage

* output, tails and folding nodes held where the buffer holds them in a
* slewing edge at mid-rail; B is the current into tp
vout out 0 {vdd/2}
vtp tp 0 {vdd/2+1.2}
vtn tn 0 {vdd/2-1.0}
vfa fa 0 {vdd-0.4}
vfb fb 0 {vdd-0.4}
vfd fd 0 0.4

* one driver gate moved from rest at a time, as the class-AB control does:
* swept, then stepped in 10 ns at 0.1 us across the sweep's 1.2 V, as a
* full-swing edge drives it, so that the sense current is at its limiter
vpu pu 0 pwl(0 {rest_pu} 100n {rest_pu})
vpd pd 0 pwl(0 {rest_pd} 100n {rest_pd})

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let source_end = rest_pu-1.2
let sink_end = rest_pd+1.2
dc vpu $&rest_pu $&source_end -0.01
wrdata boost_source.dat i(vout) i(vtp)
setplot const
dc vpd $&rest_pd $&sink_end 0.01
wrdata boost_sink.dat i(vout) i(vtp)

alter @vpu[pwl] = [ 0 $&rest_pu 100n $&rest_pu 110n $&source_end ]
setplot const
tran 1n 2.1u 0 2n
wrdata boost_step_source.dat i(vtp)
alter @vpu[pwl] = [ 0 $&rest_pu 100n $&rest_pu ]
alter @vpd[pwl] = [ 0 $&rest_pd 100n $&rest_pd 110n $&sink_end ]
setplot const
tran 1n 2.1u 0 2n
wrdata boost_step_sink.dat i(vtp)
.endc

.end
