* deliberate stand-in for the buffer: an ideal follower 3 mV above its
* input, driving the ladder through 200 Ohm and drawing 10 uA, for proving
* that the settle bench reads its operating points at both input levels
.subckt nipslew vdd vss inp inn out small iref
efollow follow 0 inp 0 1
voffset follow shifted -3m
rout shifted out 200
rsupply vdd vss 500k
.ends nipslew
