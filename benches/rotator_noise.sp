reechogain rotator noise in its worst states
* The channel's gain at code 8, 17.9 dB, refers the rotator's output noise to the VGA input.
.param vpeak=0 channel_gain=7.8
.csparam channel_gain={channel_gain}
.include $ROOT/benches/rotator_fixture.inc
.control
set num_threads=1
setplot new
set results = $curplot
let referred = vector(8)
let high = @vddd[dc]

* NOISE IN EACH STATE
* The flip bit leaves every noise source where it was, so states 0 to 7 cover them all.
foreach k 0 1 2 3 4 5 6 7
  let level0 = high * (1 - $k % 2)
  let level1 = high * (1 - floor($k / 2) % 2)
  let level2 = high * (1 - floor($k / 4) % 2)
  alter vp0 dc = $&level0
  alter vp1 dc = $&level1
  alter vp2 dc = $&level2
  ac lin 1 5meg 5meg
  let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set gain_plot = $curplot
  noise v(outp,outn) vsp lin 1 5meg 5meg 1
  let output_nv = onoise_spectrum * 1e9
  let input_nv = output_nv / ({$gain_plot}.gain * {$results}.channel_gain)
  echo "output_noise_nv_state_$k = $&output_nv"
  echo "referred_noise_nv_state_$k = $&input_nv"
  set spectrum = $curplot
  setplot $results
  let referred[$k] = {$spectrum}.input_nv
end

* STATE 0
* All a paths, where the lattice resistors give the most. Its contributions go to the list.
alter vp0 dc = $&high
alter vp1 dc = $&high
alter vp2 dc = $&high
noise v(outp,outn) vsp lin 1 5meg 5meg 1
print all > noise_contributions.txt
let lattice_resistor_nv = onoise_n.xdut.xs1.xrap.nr1 * 1e9
echo "lattice_resistor_nv = $&lattice_resistor_nv"
setplot $results
let referred_noise_nv = maximum(referred)
echo "referred_noise_nv = $&referred_noise_nv"
.endc
.end
