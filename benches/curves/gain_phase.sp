reechogain gain and phase against frequency at each static code
.param code=8 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* SWEEP AT EACH CODE
foreach n 0 1 2 3 4 5 6 7 8
  alterparam code = $n
  reset
  ac dec 20 100k 200meg
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  wrdata gain_phase_code_{$n}.txt gain_db phase_deg
  meas ac gain_5meg_db find gain_db at=5meg
  meas ac phase_5meg_deg find phase_deg at=5meg
  echo "gain_5meg_db_$n = $&gain_5meg_db"
  echo "phase_5meg_deg_$n = $&phase_5meg_deg"
end

* TOP-CODE BANDWIDTH
let half_power_db = gain_db[0] - 3
meas ac bandwidth_hz when gain_db=half_power_db fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc
.end
