reechogain rotator third harmonic at 0.4 Vpp differential out
* 0.2 V differential peak, 0.4 Vpp, at the input, and the rotator's gain is within 0.1 dB of one
.param vpeak=0.2
.param settle=0.4u stop_time=1.4u
.csparam settle={settle} stop_time={stop_time}
.include $ROOT/benches/rotator_fixture.inc
.control
set num_threads=1
setplot new
set results = $curplot
let rejections = vector(8)
let high = @vddd[dc]

* TRANSIENT IN EACH STATE
* The flip bit only exchanges the outputs, so states 0 to 7 cover every path. The steps are capped
* at 0.25 ns, since a loop that rang near 380 MHz was hidden under the default step.
foreach k 0 1 2 3 4 5 6 7
  let level0 = {$results}.high * (1 - $k % 2)
  let level1 = {$results}.high * (1 - floor($k / 2) % 2)
  let level2 = {$results}.high * (1 - floor($k / 4) % 2)
  alter vp0 dc = $&level0
  alter vp1 dc = $&level1
  alter vp2 dc = $&level2
  tran 0.25n $&stop_time 0 0.25n
  set transient = $curplot
  meas tran supply_current avg i(vdda) from=$&settle to=$&stop_time
  let power_mw = -{$results}.high * supply_current * 1e3
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)

  * SINGLE-BIN DFT
  * Five whole periods under a Hann window. The couplings settle with about 1.4 us, and a
  * rectangular window read their tail as distortion (62 dB here against 74 dB after 7 us).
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
  if $k = 0
    let power_mw = {$transient}.power_mw
  end
end

* WORST STATE
let hd3_rejection_db = minimum(rejections)
echo "hd3_rejection_db = $&hd3_rejection_db"
echo "power_mw = $&power_mw"
.endc
.end
