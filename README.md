# reechogain

reechogain is a stepped time-gain-compensation VGA for one ultrasound receive channel on IHP SG13G2. It gives eight gain codes from 0 to 18 dB at 5 MHz, and its phase does not move when the code changes, so a delay-and-sum beamformer sees matched channels while the gain ramps through an echo.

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

Every figure below is from `signoff run signoff/reechogain.toml`, the run that CI makes, on commit ee64f22 (the same figures as on 0ade457). The drawn core is simulated from its extraction (Magic's netlist with its fingers merged, see Drawn core) and every other block from its schematic with estimated wire loads. signoff's own report calls such a row "met on the schematic", because not every block of its netlist is extracted. Mismatch rows use 30 fixed-seed samples at tt. `doc/electrical_table.md` lists every row of the same run, and `doc/datasheet.md` gives the curves.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| gain_step_error (dB) | at most 0.2 | 0.000008 | 0.000004 | 0.00035 | met, extracted core |
| phase_spread (deg) | at most 1.0 | 0.00003 | 0.00006 | 0.0016 | met, extracted core |
| supply_current_change (%) | at most 1.0 | 0.0002 | 0 | 0.0073 | met, extracted core |
| input_offset (mV, sigma) | at most 3.0 | 0.49 | | | met, extracted core |
| gain_mismatch (dB, sigma) | at most 0.1 | 0.038 | | | met, extracted core |
| input_noise (nV/rtHz) | at most 10 | 6.58 | 6.61 | 6.73 | met, extracted core |
| power (mW) | at most 1.7 | 1.380 | | | met, extracted core |
| channel_gain (dB) | at most 0.5 | 0.143 | | | met, extracted core |
| channel_codes (%) | at most 3.0 | 1.48 | 1.78 | 1.22 | met, extracted core |
| cmfb_stability (deg) | 60 to 180 | 77.4 | 83.2 | 70.4 | met, extracted core |
| startup (us) | at most 5.0 | 3.38 | 3.29 | 3.73 | met, extracted core |
| model_agreement (dB) | at most 0.2 | 0.045 | 0.046 | 0.042 | met, model against the extracted core |
| sequencer_bench, sequencer_reset (count) | 0 | 0, 0 | | | met, RTL and synthesised netlist |
| flow_setup_slack, flow_hold_slack (ns) | at least 0 | 8.99, 0.20 | | | met, routed sequencer at the slow and fast Liberty corners |
| flow_route (count) | 0 | 0 | | | met, routed sequencer |
| gain_step_error_mismatch (dB, every sample) | at most 0.2 | 0.102 | | | met, extracted core |
| phase_spread_mismatch (deg, every sample) | at most 1.0 | 0.012 | | | met, extracted core |
| reference_loop_stability (% overshoot) | at most 5 | 0.03 | 0 | 1.31 | met, extracted core |
| vdrv_loop_stability (% overshoot) | at most 5 | 0 | 0 | 0 | met, extracted core |
| phase_spread_stretch (deg) | at most 0.3 | 0.00003 | 0.00006 | 0.0016 | met, extracted core (stretch) |
| hd3 (dB rejection) | at least 55 | 48.7 | 47.5 | 49.7 | missed, extracted core (stretch) |
| core_gain_step_error (dB), `signoff/core.toml` | at most 0.2 | 0.000008 | 0.000004 | 0.00035 | met, extracted core alone |

The rows gain_step_error_mismatch, phase_spread_mismatch and the two loop rows are the project's own. HD3 is limited before the buffer: in a tt run of the hd3 deck on the schematic with the same DFT applied to the summing nodes, they showed 48.2 dB against 48.3 dB at the outputs, so the half-pairs' degeneration (gm Rs near 2 at 12.5 mV a side) or the PMOS loads set it. The two have not been separated, and no attempt to raise it has been made. The planted faults (CMFB amplifier inputs swapped, one therm bit to two drivers, two cells a step in the sequencer, and a crossed drain on the wrong summing line in the layout) are each caught by the row they aim at.

The crossings (ff and ss at 1.14 V and 70 C, ss at 1.26 V and 0 C, each with the passives at the opposite corner, and fast_hot with the input common mode 30 mV below vcmi) are run once outside CI by `make crossings` and recorded in `doc/crossings.md`, figure by figure with its command, on the same netlists as CI (commit 0ade457 with the op bench's probes renamed). Every binding row is met there. Absolute gain is lower when hot at 1.14 V, where the channel's gain error against 20log10(N) reaches 0.83 dB at ss, 1.14 V, 70 C, and channel_gain, held at tt only, does not judge it.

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

`make beamform` runs a 32-channel delay-and-sum on the model through a full ramp over an echo, against the same blocks with cells turned off instead of crossed, and records the result in `doc/beamforming.md`. On the extracted core at tt, steered, the main lobe moves by at most 0.016 dB and 0.001 degrees at a code change. With cells off the phase moves 6.1 degrees from code 8 to code 1, and the main lobe is up to 2.1 dB and 5.4 degrees off at the first change.

## Sequencer

`rtl/vga_sequencer.sv` is synthesised by Yosys to sg13g2_stdcell (`make seq`). The seq_rtl bench (`benches/seq_rtl.py`) runs two Icarus testbenches on the RTL and on the synthesised netlist with the kit's cell models. The self-checking testbench compares every output bit on every clock with a model of the ramp. It covers every start code, step lengths of 0, 1, 2, 5 and 255, restarts and resets during a walk or a ramp, equal step times from codes 0 and 8, and 400 seeded random events. The reset test starts from unknown registers and inputs and counts every X or Z output bit after reset is asserted and released. A planted slip (`tests/faults/sequencer_two_cells.patch`, two cells a step) must fail sequencer_bench.

The seq_flow bench (`flow/seq_flow.py`, also `make seq-flow`) takes the RTL through the kit's stock OpenROAD flow for ihp-sg13g2 to a routed block at 20 MHz, stopping before the flow's LVS. The flow repairs against the slow and fast Liberty corners with a 5 % derate, and the script then times the routed block at both corners with its extracted parasitics and counts the router's and antenna violations. The worst setup slack is set by the 10 ns bound on the asynchronous reset, and every clocked path keeps more than 37 ns. `make seq-flow-png` draws `doc/sequencer_layout.png`.

## Datasheet

[doc/datasheet.md](doc/datasheet.md) is the channel's datasheet. Its curves come from sweep decks under `benches/curves/`, run by `make curves` through their own configuration (`doc/curves/curves.toml`, which includes the channel's, so the sweeps simulate the same cells and models as CI without being rows of it). `make electrical-table` writes `doc/electrical_table.md` from the last whole `signoff run` in `build/signoff/reechogain`. The datasheet's sections on mismatch, bandwidth, code changes, the ramp's vector error and overload recovery each name the `signoff sim` command that made them. The steps bench (`benches/steps.sp`) gives the settling, glitch, tone compression and overload figures, and the row code_step_settling holds its settling time to the 300 ns that the channel bench's dwell fit leaves after a code change.

## Notes

The 5 MHz phase is about -18 degrees at every code on the extracted core (summing-node pole near 20 MHz with the wide switches, loads and wiring, and the buffer pole). The channel bench prints drive_dip_mv, how far the higher of a driver's two gates falls below vdrv at a step: 20 mV at tt, 23 mV at slow_cold and 12 mV at fast_hot (CI run on commit ee64f22). The channel transient with the sequencer as kit-cell SPICE (`make channel-gate`) runs the whole ramp at tt in about 35 minutes on one thread, and gives the same figures as the channel bench with the sequencer in d_cosim (`doc/channel_gate_level.md`). Its deck sets trtol=1 itself, because ngspice lowers trtol to 1 by itself only in circuits that hold an XSPICE device.

| Sequencer model | gain_error_db | vector_error_pct |
|---|---|---|
| d_cosim (channel bench) | 0.143 | 1.4769 |
| kit-cell SPICE (`make channel-gate`) | 0.1430 | 1.4771 |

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
| spice/ | one block a file, hand-written subcircuits |
| rtl/, synth/ | the sequencer and its synthesis to sg13g2_stdcell |
| layout/ | the Magic scripts of the drawn core, load and buffer, the core's centroid file and the finger merge |
| flow/ | the sequencer's OpenROAD flow script, constraints and measurement |
| benches/ | ngspice decks and their post scripts, the model's block decks, the sequencer's testbenches, the datasheet's sweeps |
| python/reechogain/ | the sine fit, dwell measurement, model, gradient check, beamforming and flow report parsers |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, failure log, operating point, crossings, beamforming, plots |
