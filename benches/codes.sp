reechogain gain and phase at each static code
.param code=0 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1
setplot new
set results = $curplot
let gains = vector(9)
let phases = vector(9)

* AC AT EACH CODE
* One sweep a code gives the 5 MHz point and the bandwidth. ngspice spreads a decade sweep's points evenly
* between its ends, so the ends lie a whole number of decades apart and the point at 5 MHz is exact.
* The codes go up by turning one inverter input low at a time, so each operating point starts from the
* last one. That is faster than a reset for every code and gives the same figures.
set previous = none
foreach n 0 1 2 3 4 5 6 7 8
  if $n > 0
    alter vc$previous dc = 0
  end
  set previous = $n
  ac dec 10 50k 500meg
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gdb = db(gain)
  let gph = cph(gain) * 180 / pi
  let gain_5meg = gdb[20]
  let phase_5meg = gph[20]
  echo "code_gain_db_$n = $&gain_5meg"
  echo "code_phase_deg_$n = $&phase_5meg"

  * BANDWIDTH
  * -3 dB against the gain at 50 kHz, within 0.02 % of a sweep at 160 points a decade
  if $n > 0
    let half_power_db = gdb[0] - 3
    unlet bandwidth_hz bandwidth_mhz
    meas ac bandwidth_hz when gdb=half_power_db fall=1
    let bandwidth_mhz = bandwidth_hz / 1e6
    echo "bandwidth_mhz_$n = $&bandwidth_mhz"
  end

  set analysis = $curplot
  setplot $results
  let gains[$n] = {$analysis}.gain_5meg
  let phases[$n] = {$analysis}.phase_5meg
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
