reechogain slice phase and gain through the rotators at every state and code
.include $ROOT/benches/slice_fixture.inc
* the bench's own values after the fixture's defaults, which they replace
.param code=8 ac_0=1 ac_1=1 ac_2=1 ac_3=1 state_0=0 state_1=1 state_2=2 state_3=3
* KLU solves the four channels' operating points several times faster than Sparse 1.3.
.options klu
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
* Channel k holds states 4 j + k, so four operating points cover the 16 states. Bits 0 and 1 stay as the
* parameters set them, and bits 2 and 3 follow j on every channel. Each channel's gain is its own output
* over its own input, and the sweep's three points are 4.5, 5 and 5.5 MHz.
foreach j 0 1 2 3
  let bit2 = $j - 2 * floor($j / 2)
  let bit3 = floor($j / 2)
  let level2 = (1 - bit2) * supply
  let level3 = (1 - bit3) * supply
  foreach k 0 1 2 3
    alter vp{$k}_2 dc = $&level2
    alter vp{$k}_3 dc = $&level3
  end
  ac lin 3 4.5meg 5.5meg
  set analysis = $curplot
  foreach k 0 1 2 3
    setplot $analysis
    let gain = (v(outp$k) - v(outn$k)) / (v(inp$k) - v(inn$k))
    let gain_db = db(gain)
    let phase_deg = cph(gain) * 180 / pi
    let state = 4 * $j + $k
    set index = "$&state"
    let gain_5meg = gain_db[1]
    let phase_5meg = phase_deg[1]
    let lag_4meg5 = -phase_deg[0]
    let lag_5meg = -phase_deg[1]
    let lag_5meg5 = -phase_deg[2]
    echo "state_gain_db_$index = $&gain_5meg"
    echo "state_phase_deg_$index = $&phase_5meg"
    setplot $results
    let gains[$index] = {$analysis}.gain_5meg
    let lag_low[$index] = {$analysis}.lag_4meg5
    let lags[$index] = {$analysis}.lag_5meg
    let lag_high[$index] = {$analysis}.lag_5meg5
  end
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
* The channel's step-error and phase-spread rows through the rotator, channel 0 at state 0 and channel 1 at
* state 15. The codes go down from the top by one inverter input at a time.
foreach b 0 1 2 3
  alter vp0_$b dc = $&supply
  alter vp1_$b dc = 0
end
let gains0 = vector(9)
let phases0 = vector(9)
let gains15 = vector(9)
let phases15 = vector(9)
foreach code 8 7 6 5 4 3 2 1
  if $code < 8
    alter vc$code dc = $&supply
  end
  ac lin 1 5meg 5meg
  set analysis = $curplot
  let gain0 = (v(outp0) - v(outn0)) / (v(inp0) - v(inn0))
  let gain15 = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
  let db0 = db(gain0)
  let ph0 = cph(gain0) * 180 / pi
  let db15 = db(gain15)
  let ph15 = cph(gain15) * 180 / pi
  echo "code_gain_db_s0_$code = $&db0"
  echo "code_phase_deg_s0_$code = $&ph0"
  echo "code_gain_db_s15_$code = $&db15"
  echo "code_phase_deg_s15_$code = $&ph15"
  setplot $results
  let gains0[$code] = {$analysis}.db0
  let phases0[$code] = {$analysis}.ph0
  let gains15[$code] = {$analysis}.db15
  let phases15[$code] = {$analysis}.ph15
end
let ideal = 20 * log10(vector(8) + 1) - 20 * log10(8)
let error0 = abs(gains0[1,8] - gains0[8] - ideal)
let error15 = abs(gains15[1,8] - gains15[8] - ideal)
let step_error_db = maximum(error0)
if maximum(error15) > step_error_db
  let step_error_db = maximum(error15)
end
let change0 = phases0[1,8] - phases0[8]
let change0 = change0 - 360 * floor((change0 + 180) / 360)
let change15 = phases15[1,8] - phases15[8]
let change15 = change15 - 360 * floor((change15 + 180) / 360)
let phase_spread_deg = maximum(change0) - minimum(change0)
if maximum(change15) - minimum(change15) > phase_spread_deg
  let phase_spread_deg = maximum(change15) - minimum(change15)
end
echo "step_error_db = $&step_error_db"
echo "phase_spread_deg = $&phase_spread_deg"
.endc
.end
