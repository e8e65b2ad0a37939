* nipslew with the estimated wire loads, for schematic simulation

.include bias.spice
.include input_stage.spice
.include tail_boost.spice
.include summing_stage.spice
.include output_stage.spice
.include wire_loads.spice

.subckt nipslew vdd vss inp inn out small iref
xbias iref small vbn vbp vcn vcp vabp vabn vlimp vsubn vsubp vdd vss bias
xinput inp inn fa fb fc fd tn tp vbn vbp vabn vdd vss input_stage
xboost pu pd tn tp fa fb vsubn vsubp iref vlimp vdd vss tail_boost
xsum fa fb fc fd pu pd vbp vcp vcn vabp vabn vdd vss summing_stage
xout pu pd out fb fd vabp vabn vdd vss output_stage
xwires fa fb fc fd tn tp pu pd out vss wire_loads
.ends nipslew
