reechogain buffer output capacitance at 5 MHz
* The follower inputs sit at the summing-node level (vocm) and are held there, so the admittance seen
* at outp is the follower's gm in parallel with every capacitance on the node.
XBIAS iref vbn vbc vbp vcmi vocm vdrv vdda 0 vga_bias
Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref vdda iref 10meg
Cvcmi vcmi 0 2p

* BUFFER
XBUF sp sn outp outn vbn vbc vdda 0 vga_buffer
Esp sp 0 vocm 0 1
Esn sn 0 vocm 0 1
Con outn 0 2p

* TEST CURRENT
Itest 0 outp dc 0 ac 1

.control
set num_threads=1
op
let dc_outp = v(outp)
echo "dc_outp = $&dc_outp"

ac lin 1 5meg 5meg
let admittance = 1 / v(outp)
let c_out_ff = imag(admittance) / (2 * pi * 5e6) * 1e15
let g_out_ms = real(admittance) * 1e3
echo "c_out_ff = $&c_out_ff"
echo "g_out_ms = $&g_out_ms"
.endc
.end
