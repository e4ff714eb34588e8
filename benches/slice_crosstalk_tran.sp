reechogain slice crosstalk in a transient, aggressor at full scale and at twenty times full scale
.include $ROOT/benches/slice_fixture.inc
* the bench's own values after the fixture's defaults, which they replace
.param code=8 ac_0=0 lsupply=1n rsupply=0.5
.param vfull=25.9m burst_start=1.2u burst_stop=1.7u stop_time=2.5u
.csparam burst_start={burst_start} burst_stop={burst_stop} stop_time={stop_time}
.options method=gear reltol=1e-3 klu

* AGGRESSOR
* Channel 0's source, 1 kOhm differential, as a current into its input nodes: the fixture's 500 Ohm resistors
* from each input to the common mode turn it into the same voltage source. 25.9 mV differential peak gives
* full scale at code 8, and twenty times that runs from burst_start to burst_stop.
Bagp 0 inp0 i = {vfull / 2 / 500} * sin(2 * pi * 5meg * time) * ((time > burst_start) && (time < burst_stop) ? 20 : 1)
Bagn 0 inn0 i = {-vfull / 2 / 500} * sin(2 * pi * 5meg * time) * ((time > burst_start) && (time < burst_stop) ? 20 : 1)

.save v(outp0) v(outn0) v(outp1) v(outn1)
.control
set num_threads=1
set xtrtol=7
tran 2.5n $&stop_time 0 2.5n
linearize v(outp0) v(outn0) v(outp1) v(outn1)
let aggressor = v(outp0) - v(outn0)
let victim = v(outp1) - v(outn1)
let arg = 2 * pi * 5meg * time

* 5 MHZ AMPLITUDES IN WHOLE PERIODS
* full scale before the burst, the burst itself, and full scale again after it
let inside = (time ge 0.4u) * (time lt burst_start)
let aggressor_full = 2 * sqrt(mean(inside * aggressor * cos(arg)) ^ 2 + mean(inside * aggressor * sin(arg)) ^ 2) / mean(inside)
let victim_full = 2 * sqrt(mean(inside * victim * cos(arg)) ^ 2 + mean(inside * victim * sin(arg)) ^ 2) / mean(inside)
let inside = (time ge burst_start) * (time lt burst_start + 0.4u)
let victim_burst = 2 * sqrt(mean(inside * victim * cos(arg)) ^ 2 + mean(inside * victim * sin(arg)) ^ 2) / mean(inside)
let inside = (time ge burst_stop + 0.2u) * (time lt stop_time)
let victim_after = 2 * sqrt(mean(inside * victim * cos(arg)) ^ 2 + mean(inside * victim * sin(arg)) ^ 2) / mean(inside)

* VICTIM OVER AGGRESSOR AT FULL SCALE
let full_db = db(victim_full / aggressor_full)
let burst_db = db(victim_burst / aggressor_full)
let after_db = db(victim_after / aggressor_full)
let aggressor_vpp = 2 * aggressor_full
echo "aggressor_vpp = $&aggressor_vpp"
echo "crosstalk_full_db = $&full_db"
echo "crosstalk_burst_db = $&burst_db"
echo "crosstalk_after_db = $&after_db"
let crosstalk_db = (full_db + burst_db + abs(full_db - burst_db)) / 2
let crosstalk_db = (crosstalk_db + after_db + abs(crosstalk_db - after_db)) / 2
echo "crosstalk_db = $&crosstalk_db"
.endc
.end
