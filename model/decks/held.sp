nipslew model: rest states, and slew current and output stage with the output held
.include @HEADER@
.include @NETLIST@

.param small_mode=@SMALL_MODE@ drive=@DRIVE@
.csparam supply={vdd}
.csparam drive={drive}

vdd vdd 0 {vdd}
vin inp 0 2.5
vmode small 0 {small_mode*vdd}
iref 0 iref 1u
rref iref 0 100meg

xbuffer vdd 0 inp out out small iref nipslew

* output, driver gates and folding nodes, each open (1e12 Ohm)
* or held (1 mOhm). Held at rest, fb and fd take the current that the
* Miller capacitors take while the output slews.
vhold hold 0 dc 2.5 ac 0 pwl(0 2.5 1m 2.5)
rhold hold out 1e12
vshift shift 0 dc 0 pwl(0 0 1m 0)
vpu gpu shift dc 4 ac 0
rpu gpu xbuffer.pu 1e12
vpd gpd shift dc 1 ac 0
rpd gpd xbuffer.pd 1e12
vfb gfb 0 4.6
rfb gfb xbuffer.fb 1e12
vfd gfd 0 0.4
rfd gfd xbuffer.fd 1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* every vector read after an analysis is made here, in the const plot
let levels = vector(13)
let k = 0
while k < 11
  let levels[k] = 0.2+k*(supply-0.4)/10
  let k = k+1
end
let levels[11] = 0.3
let levels[12] = supply-0.3
let low_end = 0.05
let high_end = supply-0.05
let middle = supply/2
let above = middle+0.5
let below = middle-0.5

* free follower at rest, eleven levels from 0.2 V to vdd-0.2 V and the
* offset levels 0.3 V and vdd-0.3 V
let index = 0
foreach name l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 low high
  setplot const
  let level = levels[index]
  alter vin dc = $&level
  op
  wrdata rest_{$name}.dat v(inp) v(out) v(xbuffer.pu) v(xbuffer.pd) v(xbuffer.tn) v(xbuffer.tp)
  let index = index + 1
end

* output and folding nodes held, the gates at rest, then pd moved up
* (sinking) and pu moved down (sourcing)
let index = 0
foreach name bottom mid top
  setplot const
  let level = levels[5*index]
  let fine_low = levels[5*index]-0.1
  let fine_high = levels[5*index]+0.1
  let index = index + 1
  alter vin dc = $&level
  alter rhold = 1e12
  alter rpu = 1e12
  alter rpd = 1e12
  alter rfb = 1e12
  alter rfd = 1e12
  op
  let rest_pu = v(xbuffer.pu)
  let rest_pd = v(xbuffer.pd)
  let rest_fb = v(xbuffer.fb)
  let rest_fd = v(xbuffer.fd)
  let sink_pd = rest_pd+drive
  let source_pu = rest_pu-drive
  set rest_pd = $&rest_pd
  set sink_pd = $&sink_pd
  set source_pu = $&source_pu
  alter vpu dc = $&rest_pu
  alter vpd dc = $&rest_pd
  alter vfb dc = $&rest_fb
  alter vfd dc = $&rest_fd
  alter rhold = 1e-3
  alter rpu = 1e-3
  alter rpd = 1e-3
  alter rfb = 1e-3
  alter rfd = 1e-3
  * slow ramps of the held output, quasi-static and far quicker than dc
  * sweeps: 4 ms over the 0.1 V either side of the level, 2 ms beyond
  setplot const
  alter @vhold[pwl] = [ 0 $&low_end 2m $&fine_low 6m $&fine_high 8m $&high_end ]
  tran 20u 8m 0 20u
  wrdata held_{$name}_rest.dat v(inp) v(out) i(vhold) i(vfb) i(vfd)
  setplot const
  alter vpd dc = $sink_pd
  tran 20u 8m 0 20u
  wrdata held_{$name}_sink.dat v(inp) v(out) i(vhold) i(vfb) i(vfd)
  setplot const
  alter vpd dc = $rest_pd
  alter vpu dc = $source_pu
  tran 20u 8m 0 20u
  wrdata held_{$name}_source.dat v(inp) v(out) i(vhold) i(vfb) i(vfd)
end

* the output held at vdd/2 and moved by 1 V of ac, with the input at 0.2 V
* (a fall's steered state) or vdd-0.2 V (a rise's) and everything else
* held at that input's rest: the charge per volt of output that the folding
* nodes take, the Miller capacitors' and that of the tail that follows the
* output. The tail's own capacitance would count its input devices' gate
* capacitance, which moves with it.
let index = 0
foreach name bottom top
  setplot const
  let level = levels[10*index]
  let index = index + 1
  alter vin dc = $&level
  alter rhold = 1e12
  alter rpu = 1e12
  alter rpd = 1e12
  alter rfb = 1e12
  alter rfd = 1e12
  op
  let rest_pu = v(xbuffer.pu)
  let rest_pd = v(xbuffer.pd)
  let rest_fb = v(xbuffer.fb)
  let rest_fd = v(xbuffer.fd)
  alter vpu dc = $&rest_pu
  alter vpd dc = $&rest_pd
  alter vfb dc = $&rest_fb
  alter vfd dc = $&rest_fd
  alter vhold dc = $&middle
  alter rhold = 1e-3
  alter rpu = 1e-3
  alter rpd = 1e-3
  alter rfb = 1e-3
  alter rfd = 1e-3
  alter @vhold[acmag] = 1
  ac lin 1 1e6 1e6
  let capacitance = imag(i(vfb)+i(vfd))/(2*pi*frequency)
  wrdata steered_{$name}.dat capacitance
  setplot const
  alter @vhold[acmag] = 0
end

* at the middle level from here on: rest state first
setplot const
alter vin dc = $&middle
alter rhold = 1e12
alter rpu = 1e12
alter rpd = 1e12
alter rfb = 1e12
alter rfd = 1e12
alter vshift dc = 0
op
let rest_out = v(out)
let rest_pu = v(xbuffer.pu)
let rest_pd = v(xbuffer.pd)
let rest_tn = v(xbuffer.tn)
let rest_tp = v(xbuffer.tp)
set rest_out = $&rest_out
set rest_pu = $&rest_pu
set rest_pd = $&rest_pd
set rest_tn = $&rest_tn
set rest_tp = $&rest_tp

* driver gate charge: one gate held and moved from rest, the other set by
* the class-AB control, the output held at rest
alter vhold dc = $rest_out
alter rhold = 1e-3
alter vpd dc = $rest_pd
alter vpu dc = $rest_pu
alter rpu = 1e-3
alter @vpu[acmag] = 1
foreach step 0 1 2 3 4 5 6
  setplot const
  let gate = {$rest_pu} - 0.1 * {$step}
  alter vpu dc = $&gate
  op
  wrdata gate_source_{$step}.dat v(xbuffer.pu) i(vhold)
  ac lin 1 3e5 3e5
  let capacitance = -imag(i(vpu))/(2*pi*frequency)
  wrdata gate_source_{$step}_ac.dat capacitance
end
setplot const
alter vpu dc = $rest_pu
alter @vpu[acmag] = 0
alter rpu = 1e12
alter rpd = 1e-3
alter @vpd[acmag] = 1
foreach step 0 1 2 3 4 5 6
  setplot const
  let gate = {$rest_pd} + 0.1 * {$step}
  alter vpd dc = $&gate
  op
  wrdata gate_sink_{$step}.dat v(xbuffer.pd) i(vhold)
  ac lin 1 3e5 3e5
  let capacitance = -imag(i(vpd))/(2*pi*frequency)
  wrdata gate_sink_{$step}_ac.dat capacitance
end
setplot const
alter @vpd[acmag] = 0

* output stage: output current against both gates moved together
alter vpu dc = $rest_pu
alter vpd dc = $rest_pd
alter rpu = 1e-3
alter rpd = 1e-3
alter @vhold[pwl] = [ 0 $rest_out 4m $rest_out ]
alter @vshift[pwl] = [ 0 -0.6 4m 0.6 ]
tran 40u 4m 0 40u
wrdata stage.dat v(shift) i(vhold)

* peak source and sink currents with the gates free
setplot const
alter vshift dc = 0
alter vhold dc = $&middle
alter rpu = 1e12
alter rpd = 1e12
alter vin dc = $&above
op
wrdata peak_source.dat v(inp) v(out) i(vhold)
setplot const
alter vin dc = $&below
op
wrdata peak_sink.dat v(inp) v(out) i(vhold)
.endc

.end
