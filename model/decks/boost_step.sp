nipslew model: tail boost after a step of one driver gate, pu and pd driven
.include @HEADER@
.include @ROOT@/ip/bias.spice
.include @ROOT@/ip/tail_boost.spice
.include @ROOT@/ip/output_stage.spice

.param small_mode=@SMALL_MODE@ rest_pu=@REST_PU@ rest_pd=@REST_PD@ pu_step=@PU_STEP@ pd_step=@PD_STEP@

vdd vdd 0 {vdd}
vmode small 0 {small_mode*vdd}
iref 0 iref 1u
rref iref 0 100meg

xbias iref small vbn vbp vcn vcp vabp vabn vlimp vsubn vsubp vdd 0 bias
xboost pu pd tn tp fa fb vsubn vsubp iref vlimp vdd 0 tail_boost
xout pu pd out fb fd vabp vabn vdd 0 output_stage

* held as in the boost sweep; B is the current into tp
vout out 0 {vdd/2}
vtp tp 0 {vdd/2+1.2}
vtn tn 0 {vdd/2-1.0}
vfa fa 0 {vdd-0.4}
vfb fb 0 {vdd-0.4}
vfd fd 0 0.4

* one driver gate stepped at 0.1 us in 10 ns across the sweep's 1.2 V, as
* a full-swing edge drives it, so that the sense current is at its limiter
vpu pu 0 pwl(0 {rest_pu} 100n {rest_pu} 110n {rest_pu+pu_step})
vpd pd 0 pwl(0 {rest_pd} 100n {rest_pd} 110n {rest_pd+pd_step})

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 2.1u 0 2n
wrdata boost_step_@SIDE@.dat i(vtp)
.endc

.end
