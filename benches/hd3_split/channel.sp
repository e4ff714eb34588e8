reechogain third harmonic at the summing nodes and the outputs of the whole channel
.param code=8 vid=0 vpeak=25m
.param settle=0.4u stop_time=2.4u
.csparam settle={settle} stop_time={stop_time}
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1
tran 0.5n $&stop_time
linearize v(outp) v(outn) v(xdut.sp) v(xdut.sn)

* SUM: SINGLE-BIN DFT OVER TEN PERIODS
let vout = v(xdut.sp) - v(xdut.sn)
let weight = (time ge settle) * (time lt stop_time)
let arg1 = 2 * pi * 5meg * time
let share = mean(weight)
let a1 = 2 * mean(weight * vout * cos(arg1)) / share
let b1 = 2 * mean(weight * vout * sin(arg1)) / share
let a3 = 2 * mean(weight * vout * cos(3 * arg1)) / share
let b3 = 2 * mean(weight * vout * sin(3 * arg1)) / share
let sum_vpp = 2 * sqrt(a1 * a1 + b1 * b1)
let sum_hd3_db = 20 * log10(sqrt(a1 * a1 + b1 * b1) / sqrt(a3 * a3 + b3 * b3))
echo "sum_vpp = $&sum_vpp"
echo "sum_hd3_db = $&sum_hd3_db"

* OUT: SINGLE-BIN DFT OVER TEN PERIODS
let vout = v(outp) - v(outn)
let weight = (time ge settle) * (time lt stop_time)
let arg1 = 2 * pi * 5meg * time
let share = mean(weight)
let a1 = 2 * mean(weight * vout * cos(arg1)) / share
let b1 = 2 * mean(weight * vout * sin(arg1)) / share
let a3 = 2 * mean(weight * vout * cos(3 * arg1)) / share
let b3 = 2 * mean(weight * vout * sin(3 * arg1)) / share
let out_vpp = 2 * sqrt(a1 * a1 + b1 * b1)
let out_hd3_db = 20 * log10(sqrt(a1 * a1 + b1 * b1) / sqrt(a3 * a3 + b3 * b3))
echo "out_vpp = $&out_vpp"
echo "out_hd3_db = $&out_hd3_db"
.endc
.end
