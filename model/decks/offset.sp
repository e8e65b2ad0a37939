nipslew model: offset of one mismatch sample at three common modes
.include @HEADER@
.include @NETLIST@

.param small_mode=@SMALL_MODE@
.csparam supply={vdd}

vdd vdd 0 {vdd}
vin inp 0 0.3
vmode small 0 {small_mode*vdd}
iref 0 iref 1u
rref iref 0 100meg

xbuffer vdd 0 inp out out small iref nipslew

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = supply/2
let levels[2] = supply-0.3
let index = 0
foreach name low mid high
  setplot const
  let level = levels[index]
  let index = index + 1
  alter vin dc = $&level
  op
  wrdata offset_{$name}.dat v(inp) v(out)
end
.endc

.end
