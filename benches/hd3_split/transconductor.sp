reechogain third harmonic of the half-pairs and quads into a linear load
.param code=8 vid=0 vpeak=25m
.param settle=0.4u stop_time=2.4u
.csparam settle={settle} stop_time={stop_time}
.param rdiff=7k
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/benches/static_sources.inc

* BIAS, CORE AND DRIVERS
XBIAS iref vbn vbc vbp vcmi vocm vdrv vdda 0 vga_bias
XCORE inp inn sp sn vdrv s0 s1 s2 s3 s4 s5 s6 s7 x0 x1 x2 x3 x4 x5 x6 x7 vbn vdda 0 vga_core
XDRV0 therm0 s0 x0 vdrv 0 vga_driver
XDRV1 therm1 s1 x1 vdrv 0 vga_driver
XDRV2 therm2 s2 x2 vdrv 0 vga_driver
XDRV3 therm3 s3 x3 vdrv 0 vga_driver
XDRV4 therm4 s4 x4 vdrv 0 vga_driver
XDRV5 therm5 s5 x5 vdrv 0 vga_driver
XDRV6 therm6 s6 x6 vdrv 0 vga_driver
XDRV7 therm7 s7 x7 vdrv 0 vga_driver
XWDRV vdrv 0 cparasitic c=100f

* LINEAR LOAD
* The inductors hold both summing nodes at vocm at DC and are open at 5 MHz, where only the linear
* resistor between the nodes carries the signal.
Efix fix 0 vocm 0 1
Lfp sp fix 1
Lfn sn fix 1
Rdiff sp sn {rdiff}

.control
set num_threads=1
tran 0.5n $&stop_time
linearize v(sp) v(sn)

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

.endc
.end
