reechogain slice crosstalk from one channel into its neighbour through shared supplies
.include $ROOT/benches/slice_fixture.inc
* the bench's own values after the fixture's defaults, which they replace
.param code=8 lsupply=1n rsupply=0.5
* KLU solves the four channels' operating points several times faster than Sparse 1.3.
.options klu
.control
set num_threads=1

* VICTIM OVER AGGRESSOR
* Channel 0 alone is driven, channel 1's input sits at its vcmi through its source resistors, and vdda,
* vddd and vss each pass through 1 nH and 0.5 Ohm shared by the four channels.
ac lin 1 5meg 5meg
let aggressor = mag(v(outp0) - v(outn0))
let victim = mag(v(outp1) - v(outn1))
let crosstalk_db = db(victim / aggressor)
echo "crosstalk_db = $&crosstalk_db"
.endc
.end
