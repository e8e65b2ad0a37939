* deliberate stand-in for the buffer: 70 dB with one pole at 100 Hz and a
* common-mode gain of 0.5, for proving the loop bench on a known answer
.subckt nipslew vdd vss inp inn out small iref
bgain gain 0 v = 3162.2777*(v(inp)-v(inn)) + 0.5*(0.5*(v(inp)+v(inn))-2.5)
rpole gain pole 1k
cpole pole 0 1.5915494u
eout out 0 pole 0 1
.ends nipslew
