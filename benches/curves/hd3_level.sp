reechogain third harmonic against output level at the top code
* 6.25 mV differential peak at the source gives about 0.1 Vpp out at the top code, and each level adds as much
.param code=8 vid=0 vpeak=6.25m
.param settle=0.4u stop_time=2.4u
.csparam settle={settle} stop_time={stop_time}
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
setplot new
set results = $curplot
let source_peak_mv = vector(6)
let out_vpp = vector(6)
let hd3_rejection_db = vector(6)

* TRANSIENT AT EACH LEVEL
foreach level 1 2 3 4 5 6
  let peak = 6.25e-3 * $level
  alterparam vpeak = $&peak
  reset
  tran 0.5n $&stop_time
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)

* SINGLE-BIN DFT OVER TEN PERIODS
  let weight = (time ge settle) * (time lt stop_time)
  let arg1 = 2 * pi * 5meg * time
  let share = mean(weight)
  let a1 = 2 * mean(weight * vout * cos(arg1)) / share
  let b1 = 2 * mean(weight * vout * sin(arg1)) / share
  let a3 = 2 * mean(weight * vout * cos(3 * arg1)) / share
  let b3 = 2 * mean(weight * vout * sin(3 * arg1)) / share
  let fundamental = sqrt(a1 * a1 + b1 * b1)
  let third = sqrt(a3 * a3 + b3 * b3)
  let level_vpp = 2 * fundamental
  let level_db = 20 * log10(fundamental / third)
  echo "out_vpp_$level = $&level_vpp"
  echo "hd3_rejection_db_$level = $&level_db"

  set analysis = $curplot
  setplot $results
  let index = $level - 1
  let source_peak_mv[index] = 6.25 * $level
  let out_vpp[index] = {$analysis}.level_vpp
  let hd3_rejection_db[index] = {$analysis}.level_db
end

wrdata hd3_level.txt out_vpp hd3_rejection_db
.endc
.end
