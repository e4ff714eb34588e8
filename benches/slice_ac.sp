reechogain slice phase and gain through the rotator at every state and code
.param code=8
.include $ROOT/benches/slice_path_fixture.inc
.control
set num_threads=1
let supply = @vdda[dc]
let lags = vector(16)
let gains = vector(16)
let lag_low = vector(16)
let lag_high = vector(16)
setplot new
set results = $curplot

* EVERY STATE AT THE TOP CODE
* Channel 0 steps through the states by its four bit levels, so each operating point starts from the last.
* The sweep's three points are 4.5, 5 and 5.5 MHz.
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let state = $n
  let bit0 = state - 2 * floor(state / 2)
  let bit1 = floor(state / 2) - 2 * floor(state / 4)
  let bit2 = floor(state / 4) - 2 * floor(state / 8)
  let bit3 = floor(state / 8)
  let level0 = (1 - bit0) * supply
  let level1 = (1 - bit1) * supply
  let level2 = (1 - bit2) * supply
  let level3 = (1 - bit3) * supply
  alter vp0_0 dc = $&level0
  alter vp0_1 dc = $&level1
  alter vp0_2 dc = $&level2
  alter vp0_3 dc = $&level3
  ac lin 3 4.5meg 5.5meg
  let gain = (v(outp0) - v(outn0)) / (v(inp0) - v(inn0))
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  let gain_5meg = gain_db[1]
  let phase_5meg = phase_deg[1]
  echo "state_gain_db_$n = $&gain_5meg"
  echo "state_phase_deg_$n = $&phase_5meg"
  set analysis = $curplot
  setplot $results
  let gains[$n] = {$analysis}.gain_db[1]
  let lag_low[$n] = -{$analysis}.phase_deg[0]
  let lags[$n] = -{$analysis}.phase_deg[1]
  let lag_high[$n] = -{$analysis}.phase_deg[2]
end

* PHASE ERROR AGAINST 22.5 DEGREES A STATE
* lags relative to state 0, wrapped to within half a turn of 22.5 k
let steps = vector(16) * 22.5
let error = lags - lags[0] - steps
let error = error - 360 * floor((error + 180) / 360)
let error_low = lag_low - lag_low[0] - steps
let error_low = error_low - 360 * floor((error_low + 180) / 360)
let error_high = lag_high - lag_high[0] - steps
let error_high = error_high - 360 * floor((error_high + 180) / 360)
let phase_rms_deg = sqrt(mean(error * error))
let phase_worst_deg = maximum(abs(error))
let band_low = sqrt(mean(error_low * error_low))
let band_high = sqrt(mean(error_high * error_high))
let band_rms_deg = band_low
if band_high > band_low
  let band_rms_deg = band_high
end
let gain_rms_db = sqrt(mean((gains - mean(gains)) * (gains - mean(gains))))
let gain_mean_db = mean(gains)
echo "phase_rms_deg = $&phase_rms_deg"
echo "phase_worst_deg = $&phase_worst_deg"
echo "band_rms_deg = $&band_rms_deg"
echo "gain_rms_db = $&gain_rms_db"
echo "gain_mean_db = $&gain_mean_db"

* EVERY CODE AT STATES 0 AND 15
* The channel's step-error and phase-spread rows through the rotator. The codes go down from the top by one
* inverter input at a time and come back up before the next state.
let step_error_db = 0
let phase_spread_deg = 0
foreach n 0 15
  let state = $n
  let level = (1 - state / 15) * supply
  alter vp0_0 dc = $&level
  alter vp0_1 dc = $&level
  alter vp0_2 dc = $&level
  alter vp0_3 dc = $&level
  let code_gains = vector(9)
  let code_phases = vector(9)
  foreach code 8 7 6 5 4 3 2 1
    if $code < 8
      alter vc$code dc = $&supply
    end
    ac lin 1 5meg 5meg
    let gain = (v(outp0) - v(outn0)) / (v(inp0) - v(inn0))
    let gain_db = db(gain)
    let phase_deg = cph(gain) * 180 / pi
    echo "code_gain_db_s{$n}_$code = $&gain_db"
    echo "code_phase_deg_s{$n}_$code = $&phase_deg"
    set analysis = $curplot
    setplot $results
    let code_gains[$code] = {$analysis}.gain_db
    let code_phases[$code] = {$analysis}.phase_deg
  end
  foreach code 1 2 3 4 5 6 7
    alter vc$code dc = 0
  end
  let ideal = 20 * log10(vector(8) + 1) - 20 * log10(8)
  let active = code_gains[1,8]
  let error = abs(active - code_gains[8] - ideal)
  let state_step_error = maximum(error)
  let phase_change = code_phases[1,8] - code_phases[8]
  let phase_change = phase_change - 360 * floor((phase_change + 180) / 360)
  let state_spread = maximum(phase_change) - minimum(phase_change)
  if state_step_error > step_error_db
    let step_error_db = state_step_error
  end
  if state_spread > phase_spread_deg
    let phase_spread_deg = state_spread
  end
end
echo "step_error_db = $&step_error_db"
echo "phase_spread_deg = $&phase_spread_deg"
.endc
.end
