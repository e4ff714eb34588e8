reechogain trim search: slice gain at every state, one trim code
.include $ROOT/benches/slice_path_fixture.inc
* the bench's own value after the fixture's default, which it replaces
.param code=8
.csparam trim_code={trim}
.control
set num_threads=1
let supply = @vdda[dc]

* EVERY STATE
* Each phase bit is an inverter input, so a high bit takes its source to 0 V. Every operating point starts
* from the nodesets of state 0 at the same code. KLU refuses nodesets, and Sparse 1.3 with them is still
* several times faster than KLU from zero.
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = (1 - $state + 2 * floor($state / 2)) * supply
  let level1 = (1 - floor($state / 2) + 2 * floor($state / 4)) * supply
  let level2 = (1 - floor($state / 4) + 2 * floor($state / 8)) * supply
  let level3 = (1 - floor($state / 8)) * supply
  alter vp0_0 dc = $&level0
  alter vp0_1 dc = $&level1
  alter vp0_2 dc = $&level2
  alter vp0_3 dc = $&level3
  ac lin 3 4.5meg 5.5meg
  let gain = (v(outp0) - v(outn0)) / (v(inp0) - v(inn0))
  let re_low = real(gain[0])
  let im_low = imag(gain[0])
  let re_middle = real(gain[1])
  let im_middle = imag(gain[1])
  let re_high = real(gain[2])
  let im_high = imag(gain[2])
  echo "trim_gain $&trim_code $state $&re_low $&im_low $&re_middle $&im_middle $&re_high $&im_high"
  destroy $curplot
end
.endc
.end
