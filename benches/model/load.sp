reechogain model block run: load with its CMFB
* The sinks carry the core's DC current, so the CMFB settles where it does in the channel. The
* impedance matrix of the summing nodes comes from a 1 A AC current into each node in turn.
* sink_sp and sink_sn come from the half-pair run. reference_current is the channel's 10 uA, and
* the cells-off comparison of the beamforming run scales it with the cells that are on.

* BIAS
XBIAS iref vbn vbc vbp vcmi vocm vdrv vdda 0 vga_bias
Vdda vdda 0 {vdd}
Iref vdda iref {reference_current}
Rref vdda iref 10meg
Cvcmi vcmi 0 2p

* LOAD
XLOAD sp sn cmsense cmsense vbp vocm vbn vdda 0 vga_load

* CORE CURRENT
Isinkp sp 0 dc {sink_sp}
Isinkn sn 0 dc {sink_sn}

* AC INJECTION
Iinjp 0 sp dc 0 ac 1
Iinjn 0 sn dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let dc_sp = v(sp)
let dc_sn = v(sn)
echo "dc_sp = $&dc_sp"
echo "dc_sn = $&dc_sn"

* IMPEDANCE, SP DRIVEN
ac lin 1 5meg 5meg
let z_pp_re = real(v(sp))
let z_pp_im = imag(v(sp))
let z_np_re = real(v(sn))
let z_np_im = imag(v(sn))
echo "z_pp_re = $&z_pp_re"
echo "z_pp_im = $&z_pp_im"
echo "z_np_re = $&z_np_re"
echo "z_np_im = $&z_np_im"

* IMPEDANCE, SN DRIVEN
alter Iinjp acmag=0
alter Iinjn acmag=1
ac lin 1 5meg 5meg
let z_pn_re = real(v(sp))
let z_pn_im = imag(v(sp))
let z_nn_re = real(v(sn))
let z_nn_im = imag(v(sn))
echo "z_pn_re = $&z_pn_re"
echo "z_pn_im = $&z_pn_im"
echo "z_nn_re = $&z_nn_re"
echo "z_nn_im = $&z_nn_im"

* OUTPUT NOISE
* open-circuit differential noise of the load, CMFB and bias, the sinks are noiseless
noise v(sp, sn) Iinjn lin 1 5meg 5meg 1
let noise_load = onoise_spectrum
echo "noise_load = $&noise_load"
.endc
.end
