reechogain model block run: buffer into the ADC sampling capacitors
* The inputs sit at the summing-node levels of the load run (input_sp, input_sn).

* BIAS
XBIAS iref vbn vbc vbp vcmi vocm vdrv vdda 0 vga_bias
Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref vdda iref 10meg
Cvcmi vcmi 0 2p

* BUFFER
XBUF sp sn outp outn vbn vbc vdda 0 vga_buffer
Cop outp 0 2p
Con outn 0 2p

* INPUTS
Vbp sp 0 dc {input_sp} ac 0.5
Vbn sn 0 dc {input_sn} ac -0.5

.control
set num_threads=1

* OPERATING POINT
op
let dc_outp = v(outp)
let dc_outn = v(outn)
echo "dc_outp = $&dc_outp"
echo "dc_outn = $&dc_outn"

* GAIN
ac lin 1 5meg 5meg
let gain = (v(outp) - v(outn)) / (v(sp) - v(sn))
let a_buffer_re = real(gain)
let a_buffer_im = imag(gain)
echo "a_buffer_re = $&a_buffer_re"
echo "a_buffer_im = $&a_buffer_im"

* INPUT ADMITTANCE, SP DRIVEN
alter Vbp acmag=1
alter Vbn acmag=0
ac lin 1 5meg 5meg
let y_pp_re = -real(i(Vbp))
let y_pp_im = -imag(i(Vbp))
let y_np_re = -real(i(Vbn))
let y_np_im = -imag(i(Vbn))
echo "y_pp_re = $&y_pp_re"
echo "y_pp_im = $&y_pp_im"
echo "y_np_re = $&y_np_re"
echo "y_np_im = $&y_np_im"

* INPUT ADMITTANCE, SN DRIVEN
alter Vbp acmag=0
alter Vbn acmag=1
ac lin 1 5meg 5meg
let y_pn_re = -real(i(Vbp))
let y_pn_im = -imag(i(Vbp))
let y_nn_re = -real(i(Vbn))
let y_nn_im = -imag(i(Vbn))
echo "y_pn_re = $&y_pn_re"
echo "y_pn_im = $&y_pn_im"
echo "y_nn_re = $&y_nn_re"
echo "y_nn_im = $&y_nn_im"

* OUTPUT NOISE
noise v(outp, outn) Vbp lin 1 5meg 5meg 1
let noise_buffer = onoise_spectrum
echo "noise_buffer = $&noise_buffer"
.endc
.end
