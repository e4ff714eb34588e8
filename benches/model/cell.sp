reechogain model block run: half-pair with its quad, drains held
* Two half-pairs with their quads share the bias and the inputs, one quad straight and one crossed.
* Each summing-node terminal is held at vocm by a source whose current is the short-circuit output.
.include $ROOT/spice/vga_halfpair.spice
.include $ROOT/spice/vga_quad.spice

* BIAS
XBIAS iref vbn vbc vbp vcmi vocm vdrv vdda 0 vga_bias
Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref vdda iref 10meg
Cvcmi vcmi 0 2p

* INPUTS AT VCMI
Ecm cm 0 vcmi 0 1
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac -0.5

* STRAIGHT
XHS inp inn das dbs vbn vdda 0 vga_halfpair
XQS das dbs sps sns vdrv 0 0 vga_quad

* CROSSED
XHX inp inn dax dbx vbn vdda 0 vga_halfpair
XQX dax dbx spx snx 0 vdrv 0 vga_quad

* DRAINS HELD AT VOCM
Ehold hold 0 vocm 0 1
Vsps sps hold dc 0 ac 0
Vsns sns hold dc 0 ac 0
Vspx spx hold dc 0 ac 0
Vsnx snx hold dc 0 ac 0

* CURRENT SENSE FOR NOISE
Hsps isps 0 Vsps 1
Hsns isns 0 Vsns 1

.control
set num_threads=1

* OPERATING POINT
op
let dc_sp_straight = i(Vsps)
let dc_sn_straight = i(Vsns)
let dc_sp_crossed = i(Vspx)
let dc_sn_crossed = i(Vsnx)
let dc_vocm = v(vocm)
echo "dc_sp_straight = $&dc_sp_straight"
echo "dc_sn_straight = $&dc_sn_straight"
echo "dc_sp_crossed = $&dc_sp_crossed"
echo "dc_sn_crossed = $&dc_sn_crossed"
echo "dc_vocm = $&dc_vocm"

* TRANSCONDUCTANCE
ac lin 1 5meg 5meg
let gm_sp_straight_re = real(i(Vsps))
let gm_sp_straight_im = imag(i(Vsps))
let gm_sn_straight_re = real(i(Vsns))
let gm_sn_straight_im = imag(i(Vsns))
let gm_sp_crossed_re = real(i(Vspx))
let gm_sp_crossed_im = imag(i(Vspx))
let gm_sn_crossed_re = real(i(Vsnx))
let gm_sn_crossed_im = imag(i(Vsnx))
echo "gm_sp_straight_re = $&gm_sp_straight_re"
echo "gm_sp_straight_im = $&gm_sp_straight_im"
echo "gm_sn_straight_re = $&gm_sn_straight_re"
echo "gm_sn_straight_im = $&gm_sn_straight_im"
echo "gm_sp_crossed_re = $&gm_sp_crossed_re"
echo "gm_sp_crossed_im = $&gm_sp_crossed_im"
echo "gm_sn_crossed_re = $&gm_sn_crossed_re"
echo "gm_sn_crossed_im = $&gm_sn_crossed_im"

* OUTPUT ADMITTANCE, SP DRIVEN
alter Vinp acmag=0
alter Vinn acmag=0
alter Vsps acmag=1
alter Vspx acmag=1
ac lin 1 5meg 5meg
let y_pp_straight_re = -real(i(Vsps))
let y_pp_straight_im = -imag(i(Vsps))
let y_np_straight_re = -real(i(Vsns))
let y_np_straight_im = -imag(i(Vsns))
let y_pp_crossed_re = -real(i(Vspx))
let y_pp_crossed_im = -imag(i(Vspx))
let y_np_crossed_re = -real(i(Vsnx))
let y_np_crossed_im = -imag(i(Vsnx))
echo "y_pp_straight_re = $&y_pp_straight_re"
echo "y_pp_straight_im = $&y_pp_straight_im"
echo "y_np_straight_re = $&y_np_straight_re"
echo "y_np_straight_im = $&y_np_straight_im"
echo "y_pp_crossed_re = $&y_pp_crossed_re"
echo "y_pp_crossed_im = $&y_pp_crossed_im"
echo "y_np_crossed_re = $&y_np_crossed_re"
echo "y_np_crossed_im = $&y_np_crossed_im"

* OUTPUT ADMITTANCE, SN DRIVEN
alter Vsps acmag=0
alter Vspx acmag=0
alter Vsns acmag=1
alter Vsnx acmag=1
ac lin 1 5meg 5meg
let y_pn_straight_re = -real(i(Vsps))
let y_pn_straight_im = -imag(i(Vsps))
let y_nn_straight_re = -real(i(Vsns))
let y_nn_straight_im = -imag(i(Vsns))
let y_pn_crossed_re = -real(i(Vspx))
let y_pn_crossed_im = -imag(i(Vspx))
let y_nn_crossed_re = -real(i(Vsnx))
let y_nn_crossed_im = -imag(i(Vsnx))
echo "y_pn_straight_re = $&y_pn_straight_re"
echo "y_pn_straight_im = $&y_pn_straight_im"
echo "y_nn_straight_re = $&y_nn_straight_re"
echo "y_nn_straight_im = $&y_nn_straight_im"
echo "y_pn_crossed_re = $&y_pn_crossed_re"
echo "y_pn_crossed_im = $&y_pn_crossed_im"
echo "y_nn_crossed_re = $&y_nn_crossed_re"
echo "y_nn_crossed_im = $&y_nn_crossed_im"

* OUTPUT CURRENT NOISE
* differential short-circuit current of the straight half, bias noise included
alter Vsns acmag=0
alter Vsnx acmag=0
alter Vinp acmag=0.5
alter Vinn acmag=-0.5
noise v(isps, isns) Vinp lin 1 5meg 5meg 1
let noise_halfpair = onoise_spectrum
echo "noise_halfpair = $&noise_halfpair"
.endc
.end
