* nipslew column buffer

.include bias.spice
.include input_stage.spice
.include tail_boost.spice
.include summing_stage.spice
.include output_stage.spice

.subckt nipslew vdd vss inp inn out small iref
xbias iref small vbn vbp vcn vcp vabp vabn vlimp vsubn vsubp vdd vss bias
xinput inp inn fa fb fc fd tn tp vbn vbp vabn vdd vss input_stage
xboost pu pd tn tp fa fb vsubn vsubp iref vlimp vdd vss tail_boost
xsum fa fb fc fd pu pd vbp vcp vcn vabp vabn vdd vss summing_stage
xout pu pd out fb fd vabp vabn vdd vss output_stage
.ends nipslew
