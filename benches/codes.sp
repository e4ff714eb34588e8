reechogain gain and phase at each static code
.param code=8 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1
setplot new
set results = $curplot
let gains = vector(9)
let phases = vector(9)

* AC AT EACH CODE
foreach n 0 1 2 3 4 5 6 7 8
  alterparam code = $n
  reset
  ac lin 1 5meg 5meg
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gdb = db(gain)
  let gph = cph(gain) * 180 / pi
  echo "code_gain_db_$n = $&gdb"
  echo "code_phase_deg_$n = $&gph"
  set analysis = $curplot
  setplot $results
  let gains[$n] = {$analysis}.gdb
  let phases[$n] = {$analysis}.gph

  * BANDWIDTH
  * -3 dB against the gain at 100 kHz. Ten points a decade put it within 0.05 % of a sweep at 80.
  if $n > 0
    ac dec 10 100k 1g
    let sweep_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let half_power_db = sweep_db[0] - 3
    meas ac bandwidth_hz when sweep_db=half_power_db fall=1
    let bandwidth_mhz = bandwidth_hz / 1e6
    echo "bandwidth_mhz_$n = $&bandwidth_mhz"
    setplot $results
  end
end

* STEP ERROR AND PHASE SPREAD
* codes 1 to 8 against 20log10(N/8) relative to the top code, code 0 as the mute depth
let ideal = 20 * log10(vector(8) + 1) - 20 * log10(8)
let active = gains[1,8]
let error = abs(active - gains[8] - ideal)
let step_error_db = maximum(error)
let phase_spread_deg = maximum(phases[1,8]) - minimum(phases[1,8])
let mute_db = gains[0] - gains[8]
echo "step_error_db = $&step_error_db"
echo "phase_spread_deg = $&phase_spread_deg"
echo "mute_db = $&mute_db"
.endc
.end
