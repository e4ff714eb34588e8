reechogain input noise against frequency at the top code
.param code=8 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* SWEEP
* The source resistors are noiseless, so every figure excludes the 1 kOhm source. An AC sweep
* spreads its points to end on the stop frequency and .noise does not, so their grids differ. The
* curve therefore uses inoise_spectrum, which ngspice refers to Vsp alone at unit drive. .noise
* stops at the last decade point below its stop, so 51 MHz keeps the 50.1 MHz point.
noise v(outp,outn) Vsp dec 10 100k 51meg
setplot noise1
let en_nv = inoise_spectrum * 1e9
wrdata noise_input.txt en_nv
let en_100k_nv = en_nv[0]
echo "en_100k_nv = $&en_100k_nv"

* SPOT POINT AS IN THE NOISE BENCH
* en_5meg_nv divides by the differential gain as the noise bench does, and inoise_5meg_nv is the
* curve's own referral at the same point.
ac lin 1 5meg 5meg
let gain = mag(v(outp) - v(outn))
set gain_plot = $curplot
noise v(outp,outn) Vsp lin 1 5meg 5meg 1
let en_5meg_nv = onoise_spectrum / {$gain_plot}.gain * 1e9
let inoise_5meg_nv = inoise_spectrum * 1e9
echo "en_5meg_nv = $&en_5meg_nv"
echo "inoise_5meg_nv = $&inoise_5meg_nv"
.endc
.end
