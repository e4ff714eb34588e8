reechogain rotator third harmonic split by stage, each stage driven from an ideal source into its real load
.param vpeak=0.2
.param settle=0.4u stop_time=1.4u
.csparam settle={settle} stop_time={stop_time}
.include $ROOT/spice/vga_rot_bias.spice
.include $ROOT/spice/vga_rot_switch.spice
.include $ROOT/spice/vga_rot_flip.spice
.include $ROOT/spice/vga_rot_coupling.spice
.include $ROOT/spice/vga_rot_driver.spice
.include $ROOT/spice/vga_rot_output.spice
.include $ROOT/spice/vga_rot_sec90.spice
.include $ROOT/spice/vga_rot_sec45.spice
.include $ROOT/spice/vga_rot_sec22.spice

* SUPPLIES AND LOGIC
* One select level for every section, so a run takes all a paths or all b paths.
Vdda vdda 0 {vdd}
Vsel ph 0 0
Vt0 t0 0 {(trim % 2 > 0) ? vdd : 0}
Vt1 t1 0 {(floor(trim / 2) % 2 > 0) ? vdd : 0}
Vt2 t2 0 {(floor(trim / 4) % 2 > 0) ? vdd : 0}
Vt3 t3 0 {(floor(trim / 8) % 2 > 0) ? vdd : 0}
XWS ph sel selb vdda 0 vga_rot_switch
XWT0 t0 trim0s trim0b vdda 0 vga_rot_switch
XWT1 t1 trim1s trim1b vdda 0 vga_rot_switch
XWT2 t2 trim2s trim2b vdda 0 vga_rot_switch
XWT3 t3 trim3s trim3b vdda 0 vga_rot_switch
Ven en 0 {vdd}
XWE en ens enb vdda 0 vga_rot_switch
Vflip straight 0 {vdd}

* STAGE LOADS
* Each stage under test drives what follows it in the rotator: the next coupling, driver and
* section, or the output stage into 2 pF. Every network has a bias block of its own.
.subckt split_tail sp sn vbp ibias vbna vbpa vref enb sel selb trim0b trim1b trim2b trim3b vdda vss
XC sp sn gp gn dp dn vref enb vss vga_rot_coupling
XD gp gn dp dn vbp ibias vbna vbpa vdda vss vga_rot_driver
XS dp dn op on sel selb trim0b trim1b trim2b trim3b vdda vss vga_rot_sec45
XWSP op vss cparasitic c=10f
XWSN on vss cparasitic c=10f
XWGP gp vss cparasitic c=5f
XWGN gn vss cparasitic c=5f
.ends split_tail

* GATE SOURCES
* a driver's gate rests at vref, its coupling's reference
.param omega=31.4159265meg

* FLIP: IDEAL INPUT, 0.45 V COMMON MODE
Ib0 vdda b0 10u
XB0 b0 vbp0 vbna0 vbpa0 vref0 vdda 0 vga_rot_bias
Vfp fin_p 0 dc 0.45 sin(0.45 {vpeak / 2} 5meg)
Vfn fin_n 0 dc 0.45 sin(0.45 {-vpeak / 2} 5meg)
XF fin_p fin_n fp fn 0 straight 0 vga_rot_flip
XFC fp fn f_gp f_gn f_dp f_dn vref0 enb 0 vga_rot_coupling
XFD f_gp f_gn f_dp f_dn vbp0 b0 vbna0 vbpa0 vdda 0 vga_rot_driver
XFS f_dp f_dn f_sp f_sn sel selb trim0b trim1b trim2b trim3b vdda 0 vga_rot_sec90

* DRIVERS: IDEAL GATE, REAL SECTION AND WHAT FOLLOWS
Ib1 vdda b1 10u
XB1 b1 vbp1 vbna1 vbpa1 vref1 vdda 0 vga_rot_bias
Bd1p d1_gp 0 V = v(vref1) + vpeak / 2 * sin(omega * time)
Bd1n d1_gn 0 V = v(vref1) - vpeak / 2 * sin(omega * time)
XD1 d1_gp d1_gn d1_dp d1_dn vbp1 b1 vbna1 vbpa1 vdda 0 vga_rot_driver
XS1 d1_dp d1_dn d1_sp d1_sn sel selb trim0b trim1b trim2b trim3b vdda 0 vga_rot_sec90
XT1 d1_sp d1_sn vbp1 b1 vbna1 vbpa1 vref1 enb sel selb trim0b trim1b trim2b trim3b vdda 0 split_tail
Ib2 vdda b2 10u
XB2 b2 vbp2 vbna2 vbpa2 vref2 vdda 0 vga_rot_bias
Bd2p d2_gp 0 V = v(vref2) + vpeak / 2 * sin(omega * time)
Bd2n d2_gn 0 V = v(vref2) - vpeak / 2 * sin(omega * time)
XD2 d2_gp d2_gn d2_dp d2_dn vbp2 b2 vbna2 vbpa2 vdda 0 vga_rot_driver
XS2 d2_dp d2_dn d2_sp d2_sn sel selb trim0b trim1b trim2b trim3b vdda 0 vga_rot_sec45
XT2 d2_sp d2_sn vbp2 b2 vbna2 vbpa2 vref2 enb sel selb trim0b trim1b trim2b trim3b vdda 0 split_tail
Ib3 vdda b3 10u
XB3 b3 vbp3 vbna3 vbpa3 vref3 vdda 0 vga_rot_bias
Bd3p d3_gp 0 V = v(vref3) + vpeak / 2 * sin(omega * time)
Bd3n d3_gn 0 V = v(vref3) - vpeak / 2 * sin(omega * time)
XD3 d3_gp d3_gn d3_dp d3_dn vbp3 b3 vbna3 vbpa3 vdda 0 vga_rot_driver
XS3 d3_dp d3_dn d3_sp d3_sn sel selb trim0b trim1b trim2b trim3b vdda 0 vga_rot_sec22
XC3 d3_sp d3_sn d3_g4p d3_g4n d3_op d3_on vref3 enb 0 vga_rot_coupling
XO3 d3_g4p d3_g4n d3_outp d3_outn d3_op d3_on vbp3 b3 vbna3 vbpa3 vdda 0 vga_rot_output
C3p d3_outp 0 2p
C3n d3_outn 0 2p

* SECTIONS: IDEAL DRIVER AT THE REAL DRIVER'S LEVEL
* An unloaded driver with its gates on vref gives the level at which each section works.
Ib4 vdda b4 10u
XB4 b4 vbp4 vbna4 vbpa4 vref4 vdda 0 vga_rot_bias
XDL vref4 vref4 level level_n vbp4 b4 vbna4 vbpa4 vdda 0 vga_rot_driver
Bs1p s1_dp 0 V = v(level) + vpeak / 2 * sin(omega * time)
Bs1n s1_dn 0 V = v(level) - vpeak / 2 * sin(omega * time)
XSS1 s1_dp s1_dn s1_sp s1_sn sel selb trim0b trim1b trim2b trim3b vdda 0 vga_rot_sec90
XTS1 s1_sp s1_sn vbp4 b4 vbna4 vbpa4 vref4 enb sel selb trim0b trim1b trim2b trim3b vdda 0 split_tail
Bs3p s3_dp 0 V = v(level) + vpeak / 2 * sin(omega * time)
Bs3n s3_dn 0 V = v(level) - vpeak / 2 * sin(omega * time)
XSS3 s3_dp s3_dn s3_sp s3_sn sel selb trim0b trim1b trim2b trim3b vdda 0 vga_rot_sec22
XCS3 s3_sp s3_sn s3_g4p s3_g4n s3_op s3_on vref4 enb 0 vga_rot_coupling
XOS3 s3_g4p s3_g4n s3_outp s3_outn s3_op s3_on vbp4 b4 vbna4 vbpa4 vdda 0 vga_rot_output
CS3p s3_outp 0 2p
CS3n s3_outn 0 2p

* OUTPUT STAGE: IDEAL GATE INTO 2 PF
Ib5 vdda b5 10u
XB5 b5 vbp5 vbna5 vbpa5 vref5 vdda 0 vga_rot_bias
Bo4p o_gp 0 V = v(vref5) + 0.75 * vpeak / 2 * sin(omega * time)
Bo4n o_gn 0 V = v(vref5) - 0.75 * vpeak / 2 * sin(omega * time)
XO o_gp o_gn o_outp o_outn o_sp o_sn vbp5 b5 vbna5 vbpa5 vdda 0 vga_rot_output
COp o_outp 0 2p
COn o_outn 0 2p

.control
set num_threads=1
let high = @ven[dc]

* ALL A PATHS (0), THEN ALL B PATHS (1)
foreach path 0 1
  let level = high * $path
  alter vsel dc = $&level
  tran 0.25n $&stop_time 0 0.25n
  linearize
  let weight = (time ge settle) * (time lt stop_time) * (1 - cos(2 * pi * (time - settle) / (stop_time - settle)))
  let arg1 = 2 * pi * 5meg * time

  * SINGLE-BIN DFT AT EACH PROBE
  * flip: f (flip out), f_g (coupling out); driver n: dn_d (driver out), dn_s (select out);
  * section n: sn_s (select out), sn_g (next coupling out); output stage: o_out
  foreach probe f f_g f_d d1_d d1_s d2_d d2_s d3_d d3_s s1_s xts1.g s3_s s3_g4 o_out
    let vout = v({$probe}p) - v({$probe}n)
    let a1 = mean(weight * vout * cos(arg1))
    let b1 = mean(weight * vout * sin(arg1))
    let a3 = mean(weight * vout * cos(3 * arg1))
    let b3 = mean(weight * vout * sin(3 * arg1))
    let rejection = 20 * log10(sqrt(a1 * a1 + b1 * b1) / sqrt(a3 * a3 + b3 * b3))
    let vpp = 4 * sqrt(a1 * a1 + b1 * b1) / mean(weight)
    echo "split_{$probe}_$path = $&rejection"
    echo "split_vpp_{$probe}_$path = $&vpp"
  end
end
.endc
.end
