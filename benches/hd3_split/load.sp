reechogain third harmonic of the load and buffer driven by a linear current
.param ipeak=30u idc=400u
.param settle=0.4u stop_time=2.4u
.csparam settle={settle} stop_time={stop_time}

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref vdda iref 10meg
Cvcmi vcmi 0 2p

* BIAS, LOAD AND BUFFER
XBIAS iref vbn vbc vbp vcmi vocm vdrv vdda 0 vga_bias
XLOAD sp sn cmsense cmsense vbp vocm vbn vdda 0 vga_load
XBUF sp sn outp outn vbn vbc vdda 0 vga_buffer
Cop outp 0 2p
Con outn 0 2p

* LINEAR CURRENT
* each summing node sinks the tails' share, and the signal leaves the two nodes in antiphase
Isp sp 0 dc {idc} sin({idc} {ipeak} 5meg)
Isn sn 0 dc {idc} sin({idc} {-ipeak} 5meg)

.control
set num_threads=1
tran 0.5n $&stop_time
linearize v(sp) v(sn) v(outp) v(outn)

* SUM: SINGLE-BIN DFT OVER TEN PERIODS
let vout = v(sp) - v(sn)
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
