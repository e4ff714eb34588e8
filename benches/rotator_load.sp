reechogain rotator phase error against extra load on the lattice outputs
.param vpeak=0
.include $ROOT/benches/rotator_fixture.inc

* EXTRA LOAD
* one capacitor to ground on every lattice output, none of which tracks the lattice RC
Cx1 xdut.xs1.ap 0 1a
Cx2 xdut.xs1.an 0 1a
Cx3 xdut.xs1.bp 0 1a
Cx4 xdut.xs1.bn 0 1a
Cx5 xdut.xs2.ap 0 1a
Cx6 xdut.xs2.an 0 1a
Cx7 xdut.xs2.bp 0 1a
Cx8 xdut.xs2.bn 0 1a
Cx9 xdut.xs3.ap 0 1a
Cx10 xdut.xs3.an 0 1a
Cx11 xdut.xs3.bp 0 1a
Cx12 xdut.xs3.bn 0 1a

.control
set num_threads=1
setplot new
set results = $curplot
let high = @vddd[dc]
let lag = vector(16)
let ideal = 22.5 * vector(16)

* loads in fF, each on top of 1 aF so that the zero case keeps the element
foreach load 0 5 10 20 50
  let capacitance = $load * 1e-15 + 1e-18
  foreach node 1 2 3 4 5 6 7 8 9 10 11 12
    alter cx$node = $&capacitance
  end

  * AC IN EVERY STATE
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level0 = {$results}.high * (1 - $k % 2)
    let level1 = {$results}.high * (1 - floor($k / 2) % 2)
    let level2 = {$results}.high * (1 - floor($k / 4) % 2)
    let level3 = {$results}.high * (1 - floor($k / 8) % 2)
    alter vp0 dc = $&level0
    alter vp1 dc = $&level1
    alter vp2 dc = $&level2
    alter vp3 dc = $&level3
    ac lin 1 5meg 5meg
    let phase = cph((v(outp) - v(outn)) / (v(inp) - v(inn))) * 180 / pi
    set analysis = $curplot
    setplot $results
    let lag[$k] = -{$analysis}.phase
  end

  * PHASE ERROR
  let error = lag - lag[0] - ideal
  let error = error - 360 * floor((error + 180) / 360)
  let rms = sqrt(mean(error * error))
  let worst = maximum(abs(error))
  echo "load_phase_rms_deg_$load = $&rms"
  echo "load_phase_worst_deg_$load = $&worst"
end
.endc
.end
