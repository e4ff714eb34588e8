reechogain trim search: operating point at every trim code, state 0
.include $ROOT/benches/slice_path_fixture.inc
* the bench's own value after the fixture's default, which it replaces
.param code=8
* KLU solves the operating points from zero several times faster than Sparse 1.3.
.options klu
.control
set num_threads=1
let supply = @vdda[dc]

* EVERY CODE
* Each trim bit is an inverter input, so a high bit takes its source to 0 V.
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = (1 - $trim + 2 * floor($trim / 2)) * supply
  let level1 = (1 - floor($trim / 2) + 2 * floor($trim / 4)) * supply
  let level2 = (1 - floor($trim / 4) + 2 * floor($trim / 8)) * supply
  let level3 = (1 - floor($trim / 8)) * supply
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  op
  print all > trim_search_op_{$trim}.txt
  destroy $curplot
end
.endc
.end
