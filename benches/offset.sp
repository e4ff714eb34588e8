reechogain input offset at the top code and output offset step into it
.param code=8 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1

* ZERO INPUT, 2 MV INPUT, CODE 7
* One nested sweep from the zero-input solution at the top code gives the three points. A fresh operating
* point at 2 mV failed every stepping at slow_cold in one sample and fell back to a transient one, which
* left the bias in its zero-current state, so every later point continues from the first.
let supply = @vdda[dc]
let bit_step = supply / 12
dc vsp 0 2m 2m vc7 0 $&supply $&bit_step
let vout = v(outp) - v(outn)
let last = length(vout) - 2
let gain = (vout[1] - vout[0]) / 2m
let vos_mv = vout[0] / gain * 1e3
echo "dc_gain = $&gain"
echo "vos_mv = $&vos_mv"

* OUTPUT OFFSET STEP INTO THE TOP CODE
* B of the last cell turns from crossed to straight, so its own offset current changes sign at the outputs.
* Every code change steps by the same kind of draw, so one step stands for all.
let offset_step_mv = (vout[0] - vout[last]) * 1e3
echo "offset_step_mv = $&offset_step_mv"
.endc
.end
