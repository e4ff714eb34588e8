reechogain slice channel phase in every state, for its spread across mismatch samples
.include $ROOT/benches/slice_path_fixture.inc
* the bench's own values after the fixture's defaults, which they replace
.param code=8
.control
set num_threads=1
let high = @vddd[dc]
let lags = vector(16)
setplot new
set results = $curplot

* EVERY STATE AT THE CORNER'S TRIM CODE
* The four channels share one trim code, so a sample is judged at the corner's code and not trimmed alone.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = {$results}.high * (1 - $k % 2)
  let level1 = {$results}.high * (1 - floor($k / 2) % 2)
  let level2 = {$results}.high * (1 - floor($k / 4) % 2)
  let level3 = {$results}.high * (1 - floor($k / 8) % 2)
  alter vp0_0 dc = $&level0
  alter vp0_1 dc = $&level1
  alter vp0_2 dc = $&level2
  alter vp0_3 dc = $&level3
  ac lin 1 5meg 5meg
  let lag = -cph((v(outp0) - v(outn0)) / (v(inp0) - v(inn0))) * 180 / pi
  set analysis = $curplot
  setplot $results
  let lags[$k] = {$analysis}.lag
end

* ABSOLUTE LAG AT STATES 0 AND 7
* state 0 takes every a path, state 7 every b path, where the larger capacitors sit
let lag_state0_deg = lags[0]
let lag_state7_deg = lags[7]
echo "lag_state0_deg = $&lag_state0_deg"
echo "lag_state7_deg = $&lag_state7_deg"

* PHASE ERROR AGAINST 22.5 DEGREES A STATE
let steps = vector(16) * 22.5
let error = lags - lags[0] - steps
let error = error - 360 * floor((error + 180) / 360)
let phase_rms_deg = sqrt(mean(error * error))
let phase_worst_deg = maximum(abs(error))
echo "phase_rms_deg = $&phase_rms_deg"
echo "phase_worst_deg = $&phase_worst_deg"
.endc
.end
