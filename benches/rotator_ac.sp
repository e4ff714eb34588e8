reechogain rotator phase and gain in every state
.param vpeak=0
.include $ROOT/benches/rotator_fixture.inc

* DRIVER TEST CURRENTS
* zero except while the output impedance of one driver is measured
Izp1 0 xdut.d1p dc 0 ac 0
Izn1 0 xdut.d1n dc 0 ac 0
Izp2 0 xdut.d2p dc 0 ac 0
Izn2 0 xdut.d2n dc 0 ac 0
Izp3 0 xdut.d3p dc 0 ac 0
Izn3 0 xdut.d3n dc 0 ac 0

.control
set num_threads=1
setplot new
set results = $curplot
let lag5 = vector(16)
let lag45 = vector(16)
let lag55 = vector(16)
let gains = vector(16)
let peaks = vector(16)
let high = @vddd[dc]

* AC IN EVERY STATE
* State k lags state 0 by 22.5 k degrees. A bit is set by grounding its inverter's input.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = high * (1 - $k % 2)
  let level1 = high * (1 - floor($k / 2) % 2)
  let level2 = high * (1 - floor($k / 4) % 2)
  let level3 = high * (1 - floor($k / 8) % 2)
  alter vp0 dc = $&level0
  alter vp1 dc = $&level1
  alter vp2 dc = $&level2
  alter vp3 dc = $&level3
  ac lin 3 4.5meg 5.5meg
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let phase = cph(gain) * 180 / pi
  let gain_db = db(gain)
  set analysis = $curplot
  setplot $results
  let lag45[$k] = -{$analysis}.phase[0]
  let lag5[$k] = -{$analysis}.phase[1]
  let lag55[$k] = -{$analysis}.phase[2]
  let gains[$k] = {$analysis}.gain_db[1]
  let shown_lag = lag5[$k]
  let shown_gain = gains[$k]
  echo "state_lag_deg_$k = $&shown_lag"
  echo "state_gain_db_$k = $&shown_gain"

  * PEAKING
  * the largest gain from 1 MHz to 2 GHz over this state's gain at 5 MHz
  ac dec 20 1meg 2g
  let response = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set sweep = $curplot
  setplot $results
  let peaks[$k] = maximum({$sweep}.response) - gains[$k]
  let shown_peak = peaks[$k]
  echo "state_peaking_db_$k = $&shown_peak"
end

* PHASE ERRORS
* lag against 22.5 k relative to state 0, folded into -180 to 180 degrees
let ideal = 22.5 * vector(16)
let error5 = lag5 - lag5[0] - ideal
let error5 = error5 - 360 * floor((error5 + 180) / 360)
let error45 = lag45 - lag45[0] - ideal
let error45 = error45 - 360 * floor((error45 + 180) / 360)
let error55 = lag55 - lag55[0] - ideal
let error55 = error55 - 360 * floor((error55 + 180) / 360)
let rotator_phase_rms_deg = sqrt(mean(error5 * error5))
let rotator_phase_worst_deg = maximum(abs(error5))
let rms45 = sqrt(mean(error45 * error45))
let rms55 = sqrt(mean(error55 * error55))
let rotator_band_rms_deg = (rms45 + rms55 + abs(rms45 - rms55)) / 2
echo "rotator_phase_rms_deg = $&rotator_phase_rms_deg"
echo "rotator_phase_worst_deg = $&rotator_phase_worst_deg"
echo "rotator_band_rms_45_deg = $&rms45"
echo "rotator_band_rms_55_deg = $&rms55"
echo "rotator_band_rms_deg = $&rotator_band_rms_deg"

* GAIN
let rotator_gain_db = mean(gains)
let spread = gains - rotator_gain_db
let rotator_gain_rms_db = sqrt(mean(spread * spread))
echo "rotator_gain_db = $&rotator_gain_db"
echo "rotator_gain_rms_db = $&rotator_gain_rms_db"

* WORST PEAKING
let rotator_peaking_db = maximum(peaks)
echo "rotator_peaking_db = $&rotator_peaking_db"

* DRIVER OUTPUT IMPEDANCE
* one side, from a differential test current with the input at rest, at 5 MHz
alter vsp ac = 0
alter vsn ac = 0
foreach driver 1 2 3
  alter izp$driver ac = 0.5
  alter izn$driver ac = -0.5
  ac lin 1 5meg 5meg
  let zout = mag(v(xdut.d{$driver}p) - v(xdut.d{$driver}n)) / 2
  echo "driver_zout_ohm_$driver = $&zout"
  alter izp$driver ac = 0
  alter izn$driver ac = 0
end
.endc
.end
