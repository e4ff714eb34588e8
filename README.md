# reechogain

reechogain is a stepped time-gain-compensation VGA for one ultrasound receive channel on IHP SG13G2. It gives eight gain codes from 0 to 18 dB at 5 MHz, and its phase does not move when the code changes, so a delay-and-sum beamformer sees matched channels while the gain ramps through an echo.

Beside the channel stands a four-channel slice. Each channel is followed by an all-pass ladder phase rotator of 16 states 22.5 degrees apart, one sequencer ramps the four gains together, and one shift register sets each channel's phase state and enable and the slice's RC trim. A delay-and-sum beamformer steers with the rotators at 5 MHz while the gain ramps. The slice is judged on its schematic at the three corners, and five of its rows are still missed (see Four-channel slice).

The gain is set by counting matched transconductor halves. Each of the eight unit cells holds two degenerated NMOS half-pairs, A and B, each followed by a quad of cascode switches. Half A always steers straight into the summing nodes. Half B steers straight when its cell is on and crossed when it is off, so an off cell cancels itself. Every tail, switch and junction stays on the summing nodes at every code, and the node's current, capacitance and common-mode operating point do not depend on the code. Code 0 mutes the channel with all currents unchanged.

```
            iref                          vcmi (to the preceding stage)
             |                              ^
           [bias] --- vbn vbc vbp vcas vdrv vocm
             |
 inp/inn --> [16 x halfpair] --> [16 x quad] ==> sp/sn --> [buffer] --> outp/outn (2 pF each)
                                    ^              |   ^
                                    | s, x         [load + CMFB]
          clk --> [sequencer] --> therm[7:0] --> [8 x driver on vdrv]
```

G(N) = N * Gm_side * R_eff * A_buf, so G(N)/G(8) = N/8.

The stack from vss is a cascoded tail, the degeneration, the input device, the cascode switch, the summing node with its swing, and the PMOS load. At 1.14 V it has little headroom to spare, so every stack device runs near weak inversion, where its Vdsat is close to its floor. One rppd ladder from vdda sets the tail level, the input drain level and vocm as ratios of the supply, placed so that the devices share the headroom evenly at 1.14 V and 70 C. Replica columns at the real current densities stand on the taps. vcmi is the gate of a replica input device and degeneration on the tail tap, so an input held at vcmi puts the real tails on the tap. An amplifier sets vdrv, the on-gate rail of every switch, so that a replica switch's source sits on the drain level. The drivers and the always-on A halves share vdrv, so no gate offset enters A - B. The operating point at every corner and crossing, with each stack device's margin, is in `doc/operating_point.md` (`make op-table`).

## Four-channel slice

```
 iref --> [slice bias: a reference copy and a rotator bias copy for each channel]
 in0 --> [vga_analog 0] --> [flip 180] --> [90] --> [45] --> [22.5] --> [output stage] --> out0 (2 pF a side)
 in1 ... in3: the same
 clk, rst_n, start, start_code, step_clocks --> [vga_slice_ctrl: sequencer] --> therm[7:0] to all four channels
 sdi, load --> [vga_slice_ctrl: 24-bit shift register] --> phase[3:0] and enable for each channel, trim[3:0]
```

Each section of the rotator (`spice/vga_rot_*.spice`, `doc/rotator.md`) holds two first-order lattices, a and b, on one low-impedance driver in every state, at wRC = tan(45 - t/4) and tan(45 + t/4), so a step has no first-order error in RC or frequency. A select pair passes a or b on, the flip is a pass quad, and every driver is AC-coupled with a switch that shorts its bias resistor while the channel's enable is low. An output stage with a gain of 1.3 drives 2 pF a side at about 0.88 V common mode. The controller (`rtl/vga_slice_ctrl.sv`) holds the channel's sequencer unchanged and a 24-bit register, sent from phase3's most significant bit to trim's least, that takes effect on the first clock edge after load falls. rst_n clears the word as well as the gain code, so a line's mute between echoes is a start with start_code 0 and step_clocks 0 (`doc/datasheet.md`). Every lattice's capacitance is trimmed by one 4-bit code for the slice, about 3.4 % a code with the nominal at code 8. The trim search (`benches/trim_search.py`) runs channel 0's path at every code and keeps the code with the smallest largest ratio of the three phase rows to their limits. Each corner of `signoff/slice.limits.toml` carries the code that the part would run at (8 at tt, 3 at slow_cold, 14 at fast_hot), every slice deck reads it, and the row trim_distance holds the search to it. The slice's bias (`spice/vga_slice_bias.spice`) copies the one 10 uA iref into a reference for each channel and a bias for its rotator.

| Port | Dir | Level | Function |
|---|---|---|---|
| inp0..3, inn0..3, vcmi0..3 | in, out | as the channel's | four channel inputs and their common-mode references |
| outp0..3, outn0..3 | out | common mode 0.86 to 0.97 V over the corners (0.91 V at tt) | rotator outputs into 2 pF a side, 0.4 Vpp differential full scale |
| iref | in | 10 uA | one reference for the slice |
| clk, rst_n, start, start_code[3:0], step_clocks[7:0], at_top | | as the channel's | the shared gain ramp |
| sdi, load | in | | sdi shifts in on rising clk edges while load is high; the word takes effect on the first edge after load falls |
| vdda, vddd, vss | supply | 1.14 to 1.26 V | |

Every slice figure below is from `signoff run signoff/slice.toml` in the CI run on a clean clone of commit b4840e5, repeated with identical figures on 3b648e4 (`bash .ci/run` with HOME unset, exit 0, SIGNOFF OPEN with every open row in signoff/pending), on the schematic: the channels' core, load and buffer are their extractions as in the channel's configuration, and the rotators, the slice bias and the controller's output buffers are schematics. The controller runs in d_cosim in the transient. Every row is the project's own. Each corner runs at its own trim code (8, 3 and 14), and mismatch rows draw 30 fixed-seed samples at each corner (3 for the transient crosstalk). The output common mode (op at code 8, channel 0's path, `signoff sim`) is 0.914 V at tt, 0.864 V at slow_cold and 0.970 V at fast_hot.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| slice_phase_rms (deg) | at most 0.5 | 0.037 | 0.287 | 0.274 | met |
| slice_phase_worst (deg) | at most 1.0 | 0.062 | 0.489 | 0.472 | met |
| slice_band_rms (deg, 4.5 and 5.5 MHz) | at most 1.0 | 0.320 | 0.681 | 0.242 | met |
| slice_gain_rms (dB) | at most 0.1 | 0.010 | 0.022 | 0.008 | met |
| slice_gain_step_error (dB, states 0 and 15) | at most 0.2 | 0.00001 | 0.000003 | 0.0004 | met |
| slice_phase_spread (deg, states 0 and 15) | at most 1.0 | 0.00003 | 0.00006 | 0.0012 | met |
| trim_distance (codes, search against the corner's code) | 0 | 0 | 0 | 0 | met |
| rotator_hd3 (dB, one rotator) | at least 60 | 60.9 | 56.1 | 62.1 | missed at slow_cold |
| slice_hd3 (dB, channel and rotator) | at least 55 | 54.6 | 52.5 | 56.5 | missed at tt and slow_cold |
| driver_margin_deg, output_margin_deg | at least 60 | 73.5, 73.3 | 76.6, 69.7 | 66.9, 75.0 | met |
| rotator_peaking (dB, 1 MHz to 2 GHz, 16 states) | at most 1 | 0.51 | 0.63 | 0.39 | met |
| slice_noise (nV/rtHz, state 0) | at most 8 | 9.74 | 9.66 | 10.27 | missed |
| slice_power (mW, tt) | at most 9.0 | 8.92 | | | met |
| slice_transient (deg, four loaded states through the ramp) | at most 2.0 | 0.25 | 0.63 | 0.64 | met |
| slice_crosstalk (dB, AC, worst of 30 samples) | at most -60 | -156.8 | -154.9 | -155.5 | met |
| slice_crosstalk_tran (dB, worst of 3 samples) | at most -60 | -121.0 | -116.3 | -119.0 | met |
| slice_match, slice_match_b (deg, sigma, states 0 and 7) | at most 0.5 | 0.18, 0.13 | 0.19, 0.13 | 0.17, 0.13 | met |
| slice_match_phase_rms (deg, every sample) | at most 0.5 | 0.255 | 0.529 | 0.489 | missed at slow_cold |
| slice_match_phase_worst (deg, every sample) | at most 1.0 | 0.422 | 0.884 | 0.845 | met |
| slice_ctrl_bench (failures, RTL and netlist) | 0 | 0 | | | met |

Every missed row stands in signoff/pending with its figure and reason. slice_noise misses because the rotator adds about 7 nV/rtHz referred to the VGA input against its budget of 4. rotator_hd3 read 42 dB at slow_cold in the first cut, which turned out to be the drivers' common-mode loops oscillating near 240 MHz. Their Miller capacitors now give at least 66 degrees of margin, and what remains is the drivers' own distortion, so slice_hd3 misses as well, because the channel's and the rotator's third harmonics add in amplitude in the worst state. slice_match_phase_rms misses on one sample of 30 at slow_cold, where the shared trim code leaves 0.29 degree rms before mismatch. The fast passives want trim code 14, one code from the top. The planted faults (two section selects exchanged in channel 0, the shift register slipped by one bit) fail slice_phase_rms and slice_ctrl_bench. Not built yet: channel enable with its disabled-current and wake-up rows, the trim search on each mismatch sample, and the slice at the crossings in `make crossings`. The slice transient takes about four minutes of CPU a corner at a 2.5 ns step cap (`doc/failures.md`).

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| inp, inn | in | within 30 mV of vcmi | differential input from a 1 kOhm differential source |
| vcmi | out | 0.44 to 0.61 V over the corners and crossings | input common-mode reference for an on-chip preceding stage: gates only, at most 2 pF, no DC load |
| outp, outn | out | common mode 0.36 to 0.55 V over the corners and crossings | buffered output into 2 pF per side, 0.4 Vpp differential full scale |
| iref | in | 10 uA | reference current |
| clk | in | 20 MHz | sequencer clock |
| rst_n | in | | asynchronous reset to code 0, active low |
| start | in | | synchronous, starts the ramp from start_code |
| start_code[3:0] | in | | 0 to 8, larger values saturate to 8 |
| step_clocks[7:0] | in | | clocks per step, 0 holds the code |
| at_top | out | | code 8 reached |
| vdda, vddd, vss | supply | 1.14 to 1.26 V | analog and sequencer supplies, common ground |

## Results

Every figure below is from `bash .ci/run` on a clean clone of commit b976bc0 with HOME unset, the run that CI makes (559 s on 8 cores, all four configurations SIGNOFF PASS). The CI run on commit 51c324e, which adds the slice, gave the same figure for every row of the channel's four configurations. The drawn core, load and buffer are simulated from their extractions (Magic's netlists with their fingers merged, see Drawn blocks), and the bias and drivers from their schematics with estimated wire loads. signoff's own report calls such a row "met on the schematic", because not every block of its netlist is extracted. Mismatch rows use 30 fixed-seed samples. Gain, phase and bandwidth are taken between the input pins (inp - inn) and the outputs, with the 1 kOhm differential source in place. The capacitance that the half-pairs' gates present at the inputs grows with the code, so taken from the source the phase across codes and the gain step error are larger than the figures below. `doc/electrical_table.md` lists every row of the same run, and `doc/datasheet.md` gives the curves and the figures that are not rows.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| gain_step_error (dB) | at most 0.2 | 0.000008 | 0.000003 | 0.00038 | met |
| phase_spread (deg) | at most 1.0 | 0.00003 | 0.00006 | 0.0013 | met |
| supply_current_change (%) | at most 1.0 | 0.00009 | 0 | 0.0045 | met |
| input_offset (mV, sigma), input_offset_extremes | at most 3.0 | 0.34 | 0.34 | 0.34 | met |
| gain_mismatch (dB, sigma), gain_mismatch_extremes | at most 0.1 | 0.023 | 0.023 | 0.024 | met |
| input_noise (nV/rtHz) | at most 10 | 6.64 | 6.67 | 6.78 | met |
| power (mW) | at most 1.7 | 1.420 | | | met |
| channel_gain (dB) | at most 0.5 | 0.213 | | | met |
| channel_codes (%) | at most 3.0 | 0.41 | 0.53 | 0.29 | met |
| cmfb_stability (deg) | 60 to 180 | 85.7 | 89.6 | 78.6 | met |
| startup (us) | at most 5.0 | 3.64 | 4.45 | 3.41 | met |
| model_agreement (dB) | at most 0.2 | 0.042 | 0.044 | 0.038 | met, model against the extracted blocks |
| sequencer_bench, sequencer_reset (count) | 0 | 0, 0 | | | met, RTL and synthesised netlist |
| flow_setup_slack, flow_hold_slack (ns) | at least 0 | 8.99, 0.20 | | | met, routed sequencer at the slow and fast Liberty corners |
| flow_route (count) | 0 | 0 | | | met, routed sequencer |
| gain_step_error_mismatch (dB, every sample) | at most 0.2 | 0.104 | 0.108 | 0.099 | met |
| phase_spread_mismatch (deg, every sample) | at most 1.0 | 0.011 | 0.011 | 0.013 | met |
| code_step_settling (ns) | at most 300 | 39.5 | 36.4 | 47.4 | met |
| reference_loop_stability (% overshoot) | at most 5 | 0 | 0 | 0.85 | met |
| vdrv_loop_stability (% overshoot) | at most 5 | 0 | 0 | 0 | met |
| phase_spread_stretch (deg) | at most 0.3 | 0.00003 | 0.00006 | 0.0013 | met (stretch) |
| hd3 (dB rejection) | at least 55 | 58.8 | 57.2 | 60.6 | met (stretch) |
| core_gain_step_error (dB), `signoff/core.toml` | at most 0.2 | 0.000008 | 0.000003 | 0.00038 | met, extracted core alone |
| load_cmfb_stability (deg), `signoff/load.toml` | 60 to 180 | 86.1 | 89.9 | 79.0 | met, extracted load alone |
| buffer_phase_spread (deg), `signoff/buffer.toml` | at most 1.0 | 0.00003 | 0.0000007 | 0.0015 | met, extracted buffer alone |

The input_offset and gain_mismatch rows are the specification's at tt, and the _extremes rows draw the same samples again at slow_cold and fast_hot. These, the mismatch rows, code_step_settling and the two loop rows are the project's own. The rows of the load and buffer configurations are written there, unlocked.

HD3 used to read 47.5 to 49.7 dB at the corners. Split decks (`make hd3-split`) showed the fixed PMOS loads near their triode edge at the positive peak as its source, while the transconductors into a linear load gave about 80 dB. The repair holds each tail's upper device on from vdda as a series switch and gives the 0.15 V that it took to the loads, with vocm 100 mV lower. It costs 40 uW of power (1.380 to 1.420 mW) and nothing in noise (6.58 to 6.64 nV/rtHz at tt), and it cut channel_codes from 1.2 to 1.8 % to 0.29 to 0.53 %, because what remains of channel_codes is the full-scale tone's own compression (`doc/datasheet.md`, Vector error through the ramp). The three attempts are in `doc/failures.md`.

The crossings (ff and ss at 1.14 V and 70 C, ss at 1.26 V and 0 C, each with the passives at the opposite corner, and fast_hot with the input common mode 30 mV below vcmi) are run once outside CI by `make crossings` and recorded in `doc/crossings.md`, figure by figure with its command, on the circuits of commit ddb0a3d, the same as b976bc0. Every binding row is met there, and HD3 reads 56.9 to 60.7 dB. Absolute gain is lower when hot at 1.14 V, where the channel's gain error against 20log10(N) reaches 0.89 dB at ss, 1.14 V, 70 C, and channel_gain, held at tt only, does not judge it.

## Drawn blocks

Three blocks are drawn, each by one Magic script on the kit's device generators: the core, the load with its CMFB, and the buffer. Each has its own configuration in `signoff/` with DRC, LVS, capacitance extraction and one row on that block alone, and the channel configuration simulates all three from their extractions with the fingers merged (`make build`). The bias, the drivers and the sequencer's kit buffers are simulated from their schematics.

### Core

vga_core is drawn by `layout/vga_core.tcl`, one Magic script on the kit's device generators (`make core`). Each cell is laid out as four columns A1 B1 B2 A2, so the A and B centroids of every cell coincide (`layout/vga_core_centroids.csv`, written by the script), and the cells sit centre-out in thermometer order with a dummy column at each end. Every quad's straight and crossed drains rise on Metal3 through both summing lines and land with one via on their own line. sn and sp run on Metal4 between three vss lines, one of them between the pair, under a vss Metal5 cover. The core is 918 um by 83 um.

![vga_core](doc/core_layout.png)

`signoff/core.toml` holds the drawn core alone: DRC, LVS and capacitance extraction on the GDS, and core_gain_step_error at every corner on the merged netlist described below. A planted layout slip (`tests/faults/layout_crossed_drain.patch`, the second side of every half landing its crossed drain on sp) must fail LVS there.

The channel configuration lists vga_core with its layout, so every row that names the core runs on its extraction. Magic writes each finger as a device of its own (1,496 of them), which made the channel transient take over nine minutes of CPU at tt and left several operating points at slow_cold to ngspice's slow transient fallback. `make core-extracted` takes signoff's own extraction and merges the fingers back into the 130 multi-finger devices that the generator drew, keeping every extracted capacitor, and the channel configuration simulates that netlist. Both forms carry the drawn diffusion, which equals the kit's own multi-finger formula (`tests/test_merge_fingers.py`), but the kit's model card scales the gate's outer fringe as 1/ng, so the merged core carries about 0.47 pF less at each summing node: at tt it gives 18.05 dB and -17.8 degrees at code 8, against 17.95 dB and -20.5 degrees on Magic's per-finger netlist (`signoff sim`, codes bench, commit 92a5b77). Both meet every step and phase row. The extracted summing lines carry 528 fF each, 301 fF of it to the vss shields and 20 fF between the two.


### Load

vga_load (`layout/vga_load.tcl`, `make load`) holds the PMOS loads of both summing nodes, the load resistor with its sense tap, the CMFB amplifier and its two MIM capacitors, in 188.8 um by 91.0 um. The fixed and controlled loads of both sides stand in four rows about the summing pair with every side's centroid on the pair's centre, the resistor halves mirror each other about the tap, and the CMFB inputs are placed A B B A. `signoff/load.toml` holds the row load_cmfb_stability on the extracted load, and the fault that swaps the CMFB inputs patches the layout and the schematic alike. `doc/load_layout.md` gives the floorplan and the extracted capacitance (113.4 fF of wiring on each summing node).

![vga_load](doc/load_layout.png)

### Buffer

vga_buffer (`layout/vga_buffer.tcl`, `make buffer`) holds the two followers and their cascoded sinks in 270.7 um by 46.3 um. The sinks are split into columns p n n p | n p p n about the cell's axis, and every signal pair runs between vss guard tracks with one more between its own two tracks. `signoff/buffer.toml` holds the row buffer_phase_spread on the extracted buffer. `doc/buffer_layout.md` gives the floorplan and the extracted capacitance (75.6 fF of wiring on each output).

![vga_buffer](doc/buffer_layout.png)

## Model

The behavioural model (`python/reechogain/model.py`) builds the gain law from block runs at the corner in hand. A half-pair with its quad, drains held at vocm, gives the straight and crossed transconductance and the drain admittance. The load with its CMFB gives the summing-node impedance, the buffer into 2 pF gives A_buf and its gate admittance, and every capacitor on sp and sn is read from the netlist that signoff writes, so the extracted core's wiring is in the model. The model bench (`benches/model_bench.py`) runs these decks and the channel's AC at every static code, and prints gain_error_db, the worst difference over codes 1 to 8, which model_agreement holds to 0.2 dB. Noise per code comes from .noise of the same blocks. Offset per code is the input_offset row's top-code sigma scaled by 8/N, not a block run. A planted wiring slip (`tests/faults/therm_two_drivers.patch`, driver 1 fed by therm0 in vga_analog) must fail model_agreement.

`tests/test_gradient.py` applies a linear gradient of 0.1 % of Gm per cell pitch to the centroids that the layout script wrote. The code-1 step error is +0.004 dB for the drawn arrangement and -0.28 dB with the A halves on one side of the array and the B halves on the other.

`make beamform` runs a 32-channel delay-and-sum on the model through a full ramp over an echo, against the same blocks with cells turned off instead of crossed, and records the result in `doc/beamforming.md`. On the model of the extracted core, load and buffer at tt (`make beamform` on the circuits of b976bc0), steered, the main lobe moves by at most 0.016 dB and 0.001 degrees at a code change. The model's gain is taken at the input pins, so these figures leave out the source's loading, which changes with the code. With cells off the phase moves 6.5 degrees from code 8 to code 1, and the main lobe is up to 1.5 dB and 5.9 degrees off at the first change.

## Sequencer

`rtl/vga_sequencer.sv` is synthesised by Yosys to sg13g2_stdcell (`make seq`). The seq_rtl bench (`benches/seq_rtl.py`) runs two Icarus testbenches on the RTL and on the synthesised netlist with the kit's cell models. The self-checking testbench compares every output bit on every clock with a model of the ramp. It covers every start code, step lengths of 0, 1, 2, 5 and 255, restarts and resets during a walk or a ramp, equal step times from codes 0 and 8, and 400 seeded random events. The reset test starts from unknown registers and inputs and counts every X or Z output bit after reset is asserted and released. A planted slip (`tests/faults/sequencer_two_cells.patch`, two cells a step) must fail sequencer_bench.

The seq_flow bench (`flow/seq_flow.py`, also `make seq-flow`) takes the RTL through the kit's stock OpenROAD flow for ihp-sg13g2 to a routed block at 20 MHz, stopping before the flow's LVS. The flow repairs against the slow and fast Liberty corners with a 5 % derate, and the script then times the routed block at both corners with its extracted parasitics and counts the router's and antenna violations. The worst setup slack is set by the 10 ns bound on the asynchronous reset, and every clocked path keeps more than 37 ns. `make seq-flow-png` draws `doc/sequencer_layout.png`.

## Datasheet

[doc/datasheet.md](doc/datasheet.md) is the channel's datasheet. Its curves come from sweep decks under `benches/curves/`, run by `make curves` through their own configuration (`doc/curves/curves.toml`, which includes the channel's, so the sweeps simulate the same cells and models as CI without being rows of it). `make electrical-table` writes `doc/electrical_table.md` from the last whole `signoff run` in `build/signoff/reechogain`. The datasheet's sections on mismatch, bandwidth, code changes, the ramp's vector error and overload recovery each name the `signoff sim` command that made them. The steps bench (`benches/steps.sp`) gives the settling, glitch, tone compression and overload figures, and the row code_step_settling holds its settling time to the 300 ns that the channel bench's dwell fit leaves after a code change.

## Notes

The 5 MHz phase is about -18 degrees at every code on the extracted core (summing-node pole near 20 MHz with the wide switches, loads and wiring, and the buffer pole). The channel bench prints drive_dip_mv, how far the higher of a driver's two gates falls below vdrv at a step: 76 mV at tt, 97 mV at slow_cold and 51 mV at fast_hot in the CI run on b976bc0. It was 12 to 23 mV before the HD3 repair, which moved vdrv at tt from 0.91 to 0.74 V. The glitch that a code change leaves at the output is about 1 mV and settles within 48 ns at every corner (steps bench), so the dip has not been chased further. The channel transient with the sequencer as kit-cell SPICE (`make channel-gate`) runs the whole ramp at tt in about 30 minutes on one thread, and gives the same figures as the channel bench with the sequencer in d_cosim (`doc/channel_gate_level.md`). Its deck sets trtol=1 itself, because ngspice lowers trtol to 1 by itself only in circuits that hold an XSPICE device.

| Sequencer model | gain_error_db | vector_error_pct |
|---|---|---|
| d_cosim (channel bench, CI run on b976bc0) | 0.2128 | 0.4085 |
| kit-cell SPICE (`make channel-gate` on the circuits of b976bc0) | 0.2128 | 0.4085 |

Extracted devices carry the kit's pre_layout=0, under which the model card leaves part of the gate overlap capacitance to the extraction, and Magic's extraction gives little of it back, so an extracted node is slightly lighter than its schematic (`doc/buffer_layout.md`). A 30-sample sigma moves with the draw. Extracting the load and buffer changed the input_offset draw at tt from 0.504 mV to 0.335 mV with seed 1, while seeds 2 and 3 gave 0.426 and 0.440 mV with the load and buffer as schematics and 0.406 and 0.436 mV extracted (`signoff sim ... offset --corner tt --samples 30 --seed N`).

## Running it

The sign-off tool `signoff` must be on PATH, with ngspice (with its XSPICE code models and d_cosim for Icarus), Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the ihp-sg13g2 PDK under `$PDK_ROOT`. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

On a fresh machine, the main job (the channel transient at typical, with `doc/channel_ramp.png` of the output through the ramp):

    make setup channel

and the tests:

    make setup test

`bash .ci/run` is what CI runs. It installs what it uses, runs the two commands above on the clean checkout, so the main job builds the sequencer and the three drawn blocks from source itself, and then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. With HOME unset it gives itself an empty one.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits of the channel, the rotator and the slice |
| rtl/, synth/ | the sequencer, the slice controller and their synthesis to sg13g2_stdcell |
| layout/ | the Magic scripts of the drawn core, load and buffer, the core's centroid file and the finger merge |
| flow/ | the sequencer's OpenROAD flow script, constraints and measurement |
| benches/ | ngspice decks and their post scripts, the model's block decks, the sequencer's testbenches, the datasheet's sweeps |
| python/reechogain/ | the sine fit, dwell and settling measurements, the slice's state phase, model, gradient check, beamforming, the Icarus bench runner and flow report parsers |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, failure log, operating point, crossings, beamforming, plots |
