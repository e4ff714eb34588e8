reechogain start-up from a supply ramp
.param ramp=1u mode=0
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/spice/vga_analog.spice

* OPERATING RANGES
* The operating-point table gave vcmi 0.467 to 0.584 V, vdrv 0.691 to 0.786 V and vocm 0.762 to
* 0.844 V over tt, slow_cold and fast_hot, and each range is widened by about 50 mV. A tail (cell 0,
* half A) must carry its 50 uA within 10 %.
.param vcmi_low=0.42 vcmi_high=0.63
.param vdrv_low=0.64 vdrv_high=0.84
.param vocm_low=0.71 vocm_high=0.89
.param itail_low=45u itail_high=55u
.csparam vcmi_low=vcmi_low vcmi_high=vcmi_high vdrv_low=vdrv_low vdrv_high=vdrv_high
.csparam vocm_low=vocm_low vocm_high=vocm_high itail_low=itail_low itail_high=itail_high

* SUPPLIES
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vdd})

* REFERENCE CURRENT
Iref vdda iref pwl(0 0 {ramp} 10u)
Rref vdda iref 10meg

* VCMI LOAD
Cvcmi vcmi 0 2p

* DIFFERENTIAL SOURCE
.param cm_offset=0
Ecm cm 0 vcmi 0 1
Vsp sp0 cm {cm_offset}
Vsn sn0 cm {cm_offset}
Rsp sp0 inp 500 noisy=0
Rsn sn0 inn 500 noisy=0

* TOP CODE
Vtop top 0 0
XI0 therm0 top vddd 0 sg13g2_inv_1
XI1 therm1 top vddd 0 sg13g2_inv_1
XI2 therm2 top vddd 0 sg13g2_inv_1
XI3 therm3 top vddd 0 sg13g2_inv_1
XI4 therm4 top vddd 0 sg13g2_inv_1
XI5 therm5 top vddd 0 sg13g2_inv_1
XI6 therm6 top vddd 0 sg13g2_inv_1
XI7 therm7 top vddd 0 sg13g2_inv_1

* CHANNEL
XDUT inp inn vcmi outp outn iref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdda 0 vga_analog
Cop outp 0 2p
Con outn 0 2p

* LOOP HOLD
* Mode 0 leaves the loop free. Modes 1 and 2 hold vctl and its compensation node at vss or at vdda
* until the supplies are up, so the loop must recover from either rail.
Vhold hold 0 pwl(0 {mode > 0 ? 1 : 0} {ramp} {mode > 0 ? 1 : 0} {ramp + 10n} 0)
Erail rail 0 vdda 0 {mode > 1 ? 1 : 0}
Sctl xdut.xload.vctl rail hold 0 hold_switch
Snz xdut.xload.nz rail hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* TAIL CURRENT SENSE
* a copy of the degeneration resistor at the same corner converts the tail's resistor drops to current
Isense 0 rsense 25u
Xsense rsense 0 0 rppd w=1u l=12u

.control
set num_threads=1
set worst = 0
set mode = 0

foreach case natural low high
  alterparam mode = $mode
  reset
  tran 2n 10u 0 5n uic

  * CONDITIONS
  let vcm = (v(xdut.sp) + v(xdut.sn)) / 2
  let last = length(time) - 1
  let rtail = v(rsense)[last] / 25u
  * The drawn core is simulated from its extraction, which keeps the net names of half B.
  let itail = (v(xdut.xcore.xc0_xhb_s1) + v(xdut.xcore.xc0_xhb_s2) - 2 * v(xdut.xcore.xc0_xhb_tail)) / rtail
  let bad = abs(vcm - v(xdut.vocm)) gt 10m
  let bad = bad | (v(vcmi) lt vcmi_low) | (v(vcmi) gt vcmi_high)
  let bad = bad | (v(xdut.vdrv) lt vdrv_low) | (v(xdut.vdrv) gt vdrv_high)
  let bad = bad | (v(xdut.vocm) lt vocm_low) | (v(xdut.vocm) gt vocm_high)
  let bad = bad | (itail lt itail_low) | (itail gt itail_high)
  print vcm[last] v(xdut.vocm)[last] v(vcmi)[last] v(xdut.vdrv)[last] itail[last]

  * SETTLING TIME
  * A condition that still fails at the end gives a time far beyond the run.
  let settle = (vecmax(bad * time) + bad[last]) * 1e6
  echo "settle_{$case}_us = $&settle"
  let worst = $worst
  let worst = (settle gt worst) * settle + (settle le worst) * worst
  set worst = "$&worst"

  let next = $mode + 1
  set mode = "$&next"
end

echo "settle_us = $worst"
.endc
.end
