reechogain input offset at the top code and output offset at every code
.param code=8 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1

* OUTPUT AT ZERO INPUT
op
let vout0 = v(outp) - v(outn)
set vout0 = "$&vout0"

* DC GAIN FROM A 2 MV STEP
alterparam vid = 2m
reset
op
let gain = (v(outp) - v(outn) - $vout0) / 2m
let vos_mv = $vout0 / gain * 1e3
echo "dc_gain = $&gain"
echo "vos_mv = $&vos_mv"

* OUTPUT OFFSET AT EVERY CODE
* A B half's offset current changes sign when its cell turns on, so the output offset steps at every code
* change while its variance stays the same at every code.
alterparam vid = 0
setplot new
set results = $curplot
let offsets = vector(9)
foreach n 0 1 2 3 4 5 6 7 8
  alterparam code = $n
  reset
  op
  let output_offset_mv = (v(outp) - v(outn)) * 1e3
  echo "output_offset_mv_$n = $&output_offset_mv"
  set analysis = $curplot
  setplot $results
  let offsets[$n] = {$analysis}.output_offset_mv
end

* LARGEST STEP BETWEEN ADJACENT CODES
let steps = abs(offsets[1,8] - offsets[0,7])
let offset_step_mv = maximum(steps)
echo "offset_step_mv = $&offset_step_mv"
.endc
.end
