reechogain slice third harmonic, channel and rotator together, at 0.4 Vpp differential out
.include $ROOT/benches/slice_path_fixture.inc
* the bench's own values after the fixture's defaults, which they replace
* 25.9 mV differential peak at the top code gives 0.4 Vpp at the slice output at tt
.param code=8 ac_0=0 vpeak_0=25.9m
.param settle=0.4u stop_time=1.4u
.csparam settle={settle} stop_time={stop_time}
.save v(outp0) v(outn0)
.control
set num_threads=1
setplot new
set results = $curplot
let rejections = vector(8)
let high = @vddd[dc]

* TRANSIENT IN EACH STATE
* The flip bit only exchanges the outputs, so states 0 to 7 cover every path through the rotator.
foreach k 0 1 2 3 4 5 6 7
  let level0 = {$results}.high * (1 - $k % 2)
  let level1 = {$results}.high * (1 - floor($k / 2) % 2)
  let level2 = {$results}.high * (1 - floor($k / 4) % 2)
  alter vp0_0 dc = $&level0
  alter vp0_1 dc = $&level1
  alter vp0_2 dc = $&level2
  tran 1n $&stop_time 0 1n
  linearize v(outp0) v(outn0)
  let vout = v(outp0) - v(outn0)

  * SINGLE-BIN DFT
  * five whole periods under a Hann window, after the rotator's couplings have settled
  let weight = (time ge settle) * (time lt stop_time) * (1 - cos(2 * pi * (time - settle) / (stop_time - settle)))
  let arg1 = 2 * pi * 5meg * time
  let a1 = mean(weight * vout * cos(arg1))
  let b1 = mean(weight * vout * sin(arg1))
  let a3 = mean(weight * vout * cos(3 * arg1))
  let b3 = mean(weight * vout * sin(3 * arg1))
  let rejection = 20 * log10(sqrt(a1 * a1 + b1 * b1) / sqrt(a3 * a3 + b3 * b3))
  let out_vpp = 4 * sqrt(a1 * a1 + b1 * b1) / mean(weight)
  echo "hd3_rejection_db_state_$k = $&rejection"
  echo "out_vpp_state_$k = $&out_vpp"
  set analysis = $curplot
  setplot $results
  let rejections[$k] = {$analysis}.rejection
end

* WORST STATE
let hd3_rejection_db = minimum(rejections)
echo "hd3_rejection_db = $&hd3_rejection_db"
.endc
.end
