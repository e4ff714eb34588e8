reechogain code steps and overload recovery under a 5 MHz tone
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/spice/vga_analog.spice

* STIMULUS TIMES
* The burst's edges fall on zero crossings of the source, which come every 100 ns. A code step falls 10 ns
* after one, where the output crosses zero at -18 degrees, so the stepped sine has no jump of its own.
.param code_before=1 code_after=2 step_time=1.21u
.param burst=1 burst_start=1.2u burst_end=1.7u
.param vpeak=25m edge=1n stop_time=2.8u
.csparam stop_time={stop_time}

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 10meg

* VCMI LOAD
Cvcmi vcmi 0 2p

* DIFFERENTIAL SOURCE
* 25 mV differential peak, 0.4 Vpp out at the top code, from 1 kOhm with its common mode at vcmi. The
* envelope multiplies it by burst between burst_start and burst_end. The AC sources give the small-signal
* gain that the tone's own gain is compared with.
Venvelope envelope 0 pwl(0 1 {burst_start} 1 {burst_start + edge} {burst} {burst_end} {burst} {burst_end + edge} 1)
Ecm cm 0 vcmi 0 1
Bsp tone_p cm v = v(envelope) * {vpeak / 2} * sin(2 * pi * 5meg * time)
Bsn tone_n cm v = -v(envelope) * {vpeak / 2} * sin(2 * pi * 5meg * time)
Vsp sp0 tone_p dc 0 ac 0.5
Vsn sn0 tone_n dc 0 ac -0.5
Rsp sp0 inp 500
Rsn sn0 inn 500

* CODE STEP
* each therm bit steps once from code_before to code_after through a kit inverter, as in the static benches
Vc0 c0 0 pwl(0 {(code_before > 0) ? 0 : vdd} {step_time} {(code_before > 0) ? 0 : vdd} {step_time + edge} {(code_after > 0) ? 0 : vdd})
Vc1 c1 0 pwl(0 {(code_before > 1) ? 0 : vdd} {step_time} {(code_before > 1) ? 0 : vdd} {step_time + edge} {(code_after > 1) ? 0 : vdd})
Vc2 c2 0 pwl(0 {(code_before > 2) ? 0 : vdd} {step_time} {(code_before > 2) ? 0 : vdd} {step_time + edge} {(code_after > 2) ? 0 : vdd})
Vc3 c3 0 pwl(0 {(code_before > 3) ? 0 : vdd} {step_time} {(code_before > 3) ? 0 : vdd} {step_time + edge} {(code_after > 3) ? 0 : vdd})
Vc4 c4 0 pwl(0 {(code_before > 4) ? 0 : vdd} {step_time} {(code_before > 4) ? 0 : vdd} {step_time + edge} {(code_after > 4) ? 0 : vdd})
Vc5 c5 0 pwl(0 {(code_before > 5) ? 0 : vdd} {step_time} {(code_before > 5) ? 0 : vdd} {step_time + edge} {(code_after > 5) ? 0 : vdd})
Vc6 c6 0 pwl(0 {(code_before > 6) ? 0 : vdd} {step_time} {(code_before > 6) ? 0 : vdd} {step_time + edge} {(code_after > 6) ? 0 : vdd})
Vc7 c7 0 pwl(0 {(code_before > 7) ? 0 : vdd} {step_time} {(code_before > 7) ? 0 : vdd} {step_time + edge} {(code_after > 7) ? 0 : vdd})
XI0 therm0 c0 vddd 0 sg13g2_inv_1
XI1 therm1 c1 vddd 0 sg13g2_inv_1
XI2 therm2 c2 vddd 0 sg13g2_inv_1
XI3 therm3 c3 vddd 0 sg13g2_inv_1
XI4 therm4 c4 vddd 0 sg13g2_inv_1
XI5 therm5 c5 vddd 0 sg13g2_inv_1
XI6 therm6 c6 vddd 0 sg13g2_inv_1
XI7 therm7 c7 vddd 0 sg13g2_inv_1

* CHANNEL
XDUT inp inn vcmi outp outn iref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdda 0 vga_analog
Cop outp 0 2p
Con outn 0 2p

.save v(vdda) v(inp) v(inn) v(outp) v(outn) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5)
+ v(therm6) v(therm7) v(envelope)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16

* SMALL-SIGNAL GAIN AT THE TWO STATIC CODES
foreach n 1 8
  alterparam code_before = $n
  alterparam code_after = $n
  reset
  ac lin 1 5meg 5meg
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  echo "ac_gain_db_$n = $&gain_db"
  echo "ac_phase_deg_$n = $&phase_deg"
end

* CODE STEPS
* out of the lowest code, the largest relative step, and into the top code
foreach step 1 7
  let after = $step + 1
  alterparam code_before = $step
  alterparam code_after = $&after
  reset
  tran 1n $&stop_time 0 1n
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let code = (v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7)) / v(vdda)
  let envelope = v(envelope)
  wrdata step_{$step}.txt vin vout vcm code envelope
end

* OVERLOAD AT THE TOP CODE
* twenty times full scale for 0.5 us, then full scale again
alterparam code_before = 8
alterparam code_after = 8
alterparam burst = 20
alterparam stop_time = 3.7u
reset
tran 1n 3.7u 0 1n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let code = (v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7)) / v(vdda)
let envelope = v(envelope)
wrdata overload.txt vin vout vcm code envelope
.endc
.end
