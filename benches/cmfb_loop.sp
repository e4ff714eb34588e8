reechogain CMFB loop gain and phase margin
* The channel is built from its blocks here so that the loop can be opened between the
* common-mode sense node and the CMFB amplifier input. The inductor keeps the DC path closed.
.param code=8 vid=0 vpeak=0
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/benches/static_sources.inc

* CHANNEL WITH THE LOOP OPEN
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
XLOAD sp sn cmsense cmin vbp vocm vbn vdda 0 vga_load
XBUF sp sn outp outn vbn vbc vdda 0 vga_buffer
XWDRV vdrv 0 cparasitic c=100f
Cop outp 0 2p
Con outn 0 2p

* LOOP BREAK
Lbreak cmsense cmin 1g
Cinject inject cmin 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* The inductor closes the loop at DC, so these levels must equal those of the closed channel.
op
print v(sp) v(sn) v(cmsense) v(cmin) v(vocm) v(xload.vctl) v(vbp)
let cm_error_mv = (v(cmsense) - v(vocm)) * 1000
echo "cm_error_mv = $&cm_error_mv"

ac dec 40 10k 1g

* RETURN RATIO
let loop = -v(cmsense) / v(cmin)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac dc_gain_db find loop_db at=10k

* PHASE MARGIN
* A loop whose gain never reaches unity holds nothing (its amplifier rests at a rail), so it is
* given a margin of -180 degrees, which fails.
let peak_db = vecmax(loop_db)
if peak_db lt 0
  let phase_margin_deg = -180
  echo "loop gain stays below unity, peak_db = $&peak_db"
else
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let phase_margin_deg = 180 + phase_at_unity
  let unity_mhz = unity_hz / 1e6
  echo "unity_mhz = $&unity_mhz"
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
