reechogain slice channel phase at one state, for its spread across mismatch samples
.include $ROOT/benches/slice_path_fixture.inc
* the bench's own values after the fixture's defaults, which they replace
.param code=8
.control
set num_threads=1
let high = @vddd[dc]

* STATE 0, EVERY PATH A
ac lin 1 5meg 5meg
let lag = -cph((v(outp0) - v(outn0)) / (v(inp0) - v(inn0))) * 180 / pi
let lag_state0_deg = lag
echo "lag_state0_deg = $&lag_state0_deg"

* STATE 7, EVERY PATH B
* the b lattices carry the larger capacitors and the longer lag
alter vp0_0 dc = 0
alter vp0_1 dc = 0
alter vp0_2 dc = 0
ac lin 1 5meg 5meg
let lag = -cph((v(outp0) - v(outn0)) / (v(inp0) - v(inn0))) * 180 / pi
let lag_state7_deg = lag
echo "lag_state7_deg = $&lag_state7_deg"
.endc
.end
