reechogain slice input noise at the top code, every rotator path a
.include $ROOT/benches/slice_path_fixture.inc
* the bench's own values after the fixture's defaults, which they replace
.param code=8
.control
set num_threads=1

* GAIN FROM THE SOURCE
* State 0 takes path a in every section, where the lattices' own noise is largest.
ac lin 1 5meg 5meg
let gain = mag(v(outp0) - v(outn0))

* OUTPUT NOISE
* the source resistors are noiseless, so the figure excludes the 1 kOhm source
noise v(outp0,outn0) Vsp0 lin 1 5meg 5meg 1
setplot noise1
let en_nv = onoise_spectrum / ac1.gain * 1e9
echo "en_nv = $&en_nv"
print all > noise_contributions.txt
.endc
.end
