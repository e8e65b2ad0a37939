* deliberate stand-in for the buffer: an ideal follower whose output takes
* 1e-5 of the supply ripple plus a capacitive path with its zero at 10 Hz,
* so the rejection is 100 dB at dc, 60.0 dB at 1 kHz and 20.0 dB at 100 kHz
.subckt nipslew vdd vss inp inn out small iref
csense vdd sensed 159.15494n
vsense sensed vss dc 0
bout out vss v = v(inp) + 1e-5*(v(vdd)-5) + i(vsense)
rin inn vss 1meg
rsmall small vss 1meg
riref iref vss 1meg
.ends nipslew
