# reechogain datasheet

reechogain is a stepped time-gain-compensation VGA for one ultrasound receive channel on IHP SG13G2. It gives eight gain codes from 0 to 18 dB at 5 MHz in steps of 20log10(N/8), and a code 0 that mutes the channel. A sequencer ramps the gain one cell per step from a start code. The phase at 5 MHz does not move with the code, so the channels of a delay-and-sum beamformer stay matched while the gain ramps through an echo.

The gain is set by counting matched transconductor halves. Each of the eight unit cells holds two source-degenerated NMOS half-pairs, A and B, each followed by a quad of cascode switches. A always steers straight into the summing nodes, and B steers straight when its cell is on and crossed when it is off, so an off cell cancels itself. Every tail, switch and junction stays on the summing nodes at every code, and the summing nodes' current, capacitance and common mode do not depend on the code.

## Block diagram

```
            iref                          vcmi (to the preceding stage)
             |                              ^
           [bias] --- vbn vbc vbp vdrv vocm
             |
 inp/inn --> [16 x halfpair] --> [16 x quad] ==> sp/sn --> [buffer] --> outp/outn (2 pF each)
                                    ^              |   ^
                                    | s, x         [load + CMFB]
          clk --> [sequencer] --> therm[7:0] --> [8 x driver on vdrv]
```

| Block | Contents |
|---|---|
| vga_bias | reference mirror from iref with a follower onto the tail gates, start-up leg, rppd ladder from vdda for the tail, drain and vocm levels, replica columns for vcmi and vdrv, vdrv amplifier with MIM decoupling |
| vga_halfpair | 80/1 input pair, 1 x 12 um rppd degeneration a side, 200/2 tail (50 uA) under a 200/1 device held on from vdda as a series switch |
| vga_quad | four 80/1 cascode switches, straight and crossed |
| vga_driver | s and x paths with strong pull-ups and weak pull-downs on vdrv, so the rising gate leads |
| vga_load | 720/1 PMOS loads with a 100/1 controlled part, 2 x 28 um rppd differential resistor, degenerated five-transistor CMFB amplifier with a series-zero MIM compensation, drawn (`layout/vga_load.tcl`) |
| vga_buffer | 40/0.5 NMOS followers with cascoded sinks into 2 pF, drawn (`layout/vga_buffer.tcl`) |
| vga_core | 16 half-pairs and 16 quads, drawn (`layout/vga_core.tcl`) |
| vga_sequencer | thermometer ramp in SystemVerilog, synthesised to sg13g2_stdcell and routed by the kit's OpenROAD flow |

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| inp, inn | in | within 30 mV of vcmi | differential input from a 1 kOhm differential source |
| vcmi | out | 0.44 to 0.61 V over the corners and crossings | input common-mode reference for the preceding stage, gates only, at most 2 pF, no DC load |
| outp, outn | out | common mode 0.36 to 0.55 V over the corners and crossings | buffered output into 2 pF per side, 0.4 Vpp differential full scale |
| iref | in | 10 uA | reference current |
| clk | in | 20 MHz | sequencer clock |
| rst_n | in | | asynchronous reset to code 0, active low |
| start | in | | synchronous, starts the ramp from start_code |
| start_code[3:0] | in | | 0 to 8, larger values saturate to 8 |
| step_clocks[7:0] | in | | clocks per step, 0 holds the code |
| at_top | out | | code 8 reached |
| vdda, vddd, vss | supply | 1.14 to 1.26 V | analog and sequencer supplies, common ground |

After start the code walks from its present value to start_code one cell per clock, always in eight clocks, and then rises by one cell every step_clocks clocks until it reaches 8. At most one therm bit changes per clock. Reset gives code 0 at once.

## Operating conditions

| Parameter | Range |
|---|---|
| supply, vdda and vddd | 1.14 to 1.26 V |
| temperature | 0 to 70 C |
| process corners judged | tt at 1.2 V and 27 C, ss at 1.14 V and 0 C (slow_cold), ff at 1.26 V and 70 C (fast_hot), the rppd and MIM at the matching corner |
| reference current | 10 uA |
| load | 2 pF per output, 2 pF at most on vcmi |

## Electrical characteristics

The figures below come from one whole run of `signoff run signoff/reechogain.toml`, made by `bash .ci/run` on a clean clone of commit b976bc0, the run that CI makes. They are worst over tt, slow_cold and fast_hot unless a corner is named. The drawn core, load and buffer are simulated from their extractions, and the bias and drivers from their schematics with estimated wire loads ("extracted" below). Gain, phase and bandwidth are taken between the input pins (inp - inn) and the outputs, with the 1 kOhm differential source in place. The capacitance that the half-pairs' gates present at the inputs grows with the code, so taken from the source, through its 500 Ohm halves, the phase across codes and the gain step error are larger than the figures below.

| Parameter | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| gain at code 8, 5 MHz | | 17.89 dB (17.54 dB at fast_hot) | tt | extracted |
| gain step error, codes 1 to 8 against 20log10(N/8) | at most 0.2 dB | 0.00038 dB | fast_hot | extracted |
| gain step error, 30 mismatch samples | at most 0.2 dB | 0.108 dB | slow_cold | extracted |
| phase spread across codes 1 to 8, 5 MHz | at most 1.0 deg (0.3 deg stretch) | 0.0013 deg | fast_hot | extracted |
| phase at 5 MHz | | -16.7 to -18.0 deg | all | extracted |
| -3 dB bandwidth, every code | | 18.9 MHz | slow_cold | extracted |
| supply current change across codes | at most 1 % | 0.0045 % | fast_hot | extracted |
| input offset, top code, sigma | at most 3 mV | 0.34 mV | fast_hot | extracted, 30 samples |
| gain mismatch, top code, sigma | at most 0.1 dB | 0.024 dB | fast_hot | extracted, 30 samples |
| input noise, top code, 5 MHz, source excluded | at most 10 nV/rtHz | 6.78 nV/rtHz | fast_hot | extracted |
| HD3 rejection at 0.4 Vpp out, top code, 5 MHz (stretch) | at least 55 dB | 57.2 dB | slow_cold | extracted |
| power, all supplies, clock running | at most 1.7 mW | 1.420 mW | tt | extracted |
| channel gain error through the ramp | at most 0.5 dB | 0.213 dB | tt | extracted, transient |
| channel vector error through the ramp | at most 3 % | 0.53 % | slow_cold | extracted, transient |
| code-step settling to 0.1 %, step 10 ns after a zero crossing | at most 300 ns | 47.4 ns | fast_hot | extracted, transient |
| CMFB phase margin | 60 to 180 deg | 78.6 deg | fast_hot | extracted |
| start-up from 0 V | at most 5 us | 4.45 us | slow_cold | extracted |
| model against the channel's gain | at most 0.2 dB | 0.044 dB | slow_cold | model |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | RTL and synthesised netlist |
| sequencer setup and hold slack, 20 MHz, 5 % derate | at least 0 ns | 8.99 ns, 0.20 ns | slow and fast Liberty | routed sequencer |
| route and antenna violations | 0 | 0 | | routed sequencer |

The full table of every row, with its limit, worst figure, corner and netlist, is generated from the same run in [electrical_table.md](electrical_table.md).

The sections below, from mismatch to overload, take their figures from the same run. Figures that are not rows were read from the logs of its runs in build/signoff/reechogain/spec (each bench's run.log, and post.log where the bench has a post script).

## Mismatch

Each figure is over the 30 fixed-seed mismatch samples that CI draws at each corner for the rows named. The same samples can be drawn with

    signoff sim signoff/reechogain.toml codes offset --corner CORNER -j 2 --samples 30

| Parameter | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gain step error, worst sample | gain_step_error_mismatch | at most 0.2 dB | 0.104 dB | 0.108 dB | 0.099 dB |
| phase spread across codes 1 to 8, worst sample | phase_spread_mismatch | at most 1.0 deg | 0.0112 deg | 0.0113 deg | 0.0131 deg |
| input offset at the top code, sigma | input_offset, input_offset_extremes | at most 3 mV | 0.335 mV | 0.339 mV | 0.341 mV |
| gain at the top code, sigma | gain_mismatch, gain_mismatch_extremes | at most 0.1 dB | 0.0225 dB | 0.0230 dB | 0.0241 dB |
| mute depth, code 0 against code 8, worst sample | | | -56.2 dB | -55.7 dB | -56.8 dB |
| mute depth, sigma of the dB figure | | | 10.6 dB | 10.3 dB | 10.2 dB |
| output offset step at a code change, sigma | | | 1.07 mV | 1.15 mV | 0.97 mV |
| output offset step, largest sample | | | 2.33 mV | 2.50 mV | 2.10 mV |

The gain mismatch at tt comes from the gain_match bench and at the other corners from the codes bench's top-code gain, which is the same figure. A 30-sample sigma moves with the draw by about 15 %. With seeds 2 and 3 the input offset at tt reads 0.406 and 0.436 mV.

Code 0 cancels every B half against the A half of its own cell, so the mute depth is set by how well the halves match. The nominal circuit mutes to -147 dB at tt and -139 dB at fast_hot. With mismatch the sum of eight A - B differences remains, and the best samples reach -92 to -98 dB while the worst stay near -56 dB at every corner.

A B half's offset current reverses at the summing nodes when its cell turns on or off, so the differential output steps at every code change by twice that half's share of the output offset. The offset bench measures the step from code 7 to code 8 at zero input. Every B half is drawn alike, so the same sigma holds at every step. Referred to the input at the top code, the step's sigma is 0.13 mV at tt. The variance of the output offset is the same at every code, so the input-referred sigma at code N is the top code's figure times 8/N.

## Bandwidth

The -3 dB bandwidth is taken against the gain at 50 kHz from the codes bench's AC sweep at each code, in the nominal run at each corner.

| Corner | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | Code 8 |
|---|---|---|---|---|---|---|---|---|
| tt | 20.21 MHz | 20.21 MHz | 20.21 MHz | 20.21 MHz | 20.21 MHz | 20.21 MHz | 20.21 MHz | 20.21 MHz |
| slow_cold | 18.95 MHz | 18.95 MHz | 18.95 MHz | 18.95 MHz | 18.95 MHz | 18.95 MHz | 18.95 MHz | 18.95 MHz |
| fast_hot | 21.56 MHz | 21.56 MHz | 21.56 MHz | 21.56 MHz | 21.56 MHz | 21.56 MHz | 21.56 MHz | 21.56 MHz |

The summing nodes carry the same devices at every code, so the bandwidth taken between the input pins moves by less than 0.01 MHz from code to code. Taken from the source it moves more, because the input capacitance grows with the code (Electrical characteristics).

## Code changes

The steps bench drives the 0.4 Vpp full-scale tone (25 mV differential peak at 5 MHz from 1 kOhm) and changes the code once, through the kit inverters and the drivers, 10 ns after a zero crossing of the source, where the output crosses zero. The glitch is the largest difference between the output and the stepped sine of the two static fits. The step has settled once that difference stays within 0.1 % of the new output amplitude. The channel bench fits each dwell from 300 ns after its code change, so the row code_step_settling holds the settling to 300 ns. The figures are from the nominal circuit, and one corner can be run with

    signoff sim signoff/reechogain.toml steps --corner CORNER -j 1

| Parameter | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| settling, code 1 to 2 | at most 300 ns | 39.5 ns | 36.4 ns | 47.4 ns |
| settling, code 7 to 8 | at most 300 ns | 29.6 ns | 25.5 ns | 42.5 ns |
| glitch, code 1 to 2, differential peak | | 0.93 mV | 0.96 mV | 0.99 mV |
| glitch, code 7 to 8, differential peak | | 0.90 mV | 0.95 mV | 0.92 mV |

The glitch is about the same at both steps, although the output is four times larger at the second, so it comes from the switching cell's own charge and not from the signal.

These settling figures hold for a step 10 ns after a zero crossing of the source. In a ramp the step falls at whatever phase of the tone the clock gives, and a step at another phase, where the output is away from zero, settles later. The steps bench does not run such a step.

## Vector error through the ramp

The channel_codes row compares every dwell of the channel ramp with N/8 of the top-code dwell. It reads 0.29 to 0.53 % at the corners, although AC at the static codes meets 20log10(N/8) within 0.0004 dB. We split it with the steps bench above and the channel bench.

The channel bench fits its dwells, and the steps bench its static tones, against the voltage between the input pins (inp - inn), not the source, so the source's loading, which changes with the code (Electrical characteristics), is outside every figure of this section.

The channel bench's post script also fits a linear reference on the record's own time grid. That reference takes the record's input through a gain equal to the code and one pole that gives the top dwell's phase, so it has the same dwells and edges and no compression.

| Contribution | tt | slow_cold | fast_hot | Figure |
|---|---|---|---|---|
| channel_codes, worst dwell (code 1) | 0.409 % | 0.532 % | 0.292 % | channel.vector_error_pct |
| fit on the linear reference with the same dwells | 0.00006 % | 0.00006 % | 0.0015 % | channel.fit_floor_pct |
| tone gain below the small-signal gain, code 8 | 0.451 % | 0.566 % | 0.352 % | steps.compression_pct_8 |
| tone gain below the small-signal gain, code 1 | 0.048 % | 0.042 % | 0.056 % | steps.compression_pct_1 |
| static tones, code 1 against 1/8 of code 8 | 0.409 % | 0.534 % | 0.293 % | steps.tone_vector_error_pct |

The static tones alone reproduce channel_codes within 0.002 points at every corner. The top code swings 0.4 Vpp and code 1 an eighth of that, and the third-order term that sets HD3 also compresses the fundamental. It does so most at slow_cold, where HD3 rejection is lowest (57.2 dB against 58.8 dB at tt and 60.6 dB at fast_hot). Code 1 keeps the input pair's own compression, which is the same at every code and cancels in the ratio. The other candidates are far smaller:

- The fit's own floor, on the linear reference, is below 0.002 %.
- The gain step settles to 0.1 % within 48 ns, and the dwell fit starts 300 ns after it.
- The nominal circuit has no offset step, and the fit takes out a constant offset, so a mismatch step of about 1 mV does not enter.
- The driver dip falls inside the glitch, which has settled before the fit window opens.

channel_codes, taken against the input pins, is therefore the channel's large-signal compression at full scale, not a settling or measurement error.

## Overload recovery

At code 8 the steps bench raises the tone to twenty times full scale (0.5 V differential peak at the source) for 0.5 us and then returns to full scale. Recovery is the time from the end of the burst until every one-period fit of the gain stays within 1 % of its magnitude before the burst and within 0.1 % of its phase before the burst (0.017 deg at tt). The common-mode excursion is the largest deviation of the output common mode from its value before the burst, 0.451 V at tt. The figures come from the same steps runs as the code changes.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| recovery after the burst, gain and phase | 994 ns | 774 ns | 1088 ns |
| recovery of the gain alone | 449 ns | 474 ns | 434 ns |
| output common-mode excursion | -376 mV | -325 mV | -406 mV |

The phase band is the tighter one and sets the recovery at every corner. The gain-only line applies the same measurement with the phase band left open (`measure_overload` in python/reechogain/settling.py with phase_band unbounded, run on the CI records).

## Typical curves

The curves come from `make curves` on commit ddb0a3d, with the core, load and buffer extracted as in CI.

Gain and phase against frequency at every code, tt:

![gain and phase](gain_phase.png)

Phase at 5 MHz against code at each corner:

![phase against code](phase_code.png)

Input-referred noise at the top code, source excluded, tt:

![noise](noise.png)

HD3 at the top code and 5 MHz against differential output level, tt. The stretch row asks for 55 dB of rejection at 0.4 Vpp.

![HD3 against level](hd3_level.png)

The channel output through the ramp from code 1 to 8 with a 5 MHz burst, the sequencer running in d_cosim, tt, from `make channel`, the README's main command, in the CI run on b976bc0:

![channel ramp](channel_ramp.png)

## Layout

The drawn core, 16 half-pairs and 16 quads in eight cells of A1 B1 B2 A2 columns, centre-out in thermometer order, with the summing pair shielded on Metal4 (`make core-png`):

![core layout](core_layout.png)

The load, with the fixed and controlled loads of both sides in four rows about the shielded summing pair, and the CMFB amplifier, resistors and MIMs to the right (`make load-png`, [load_layout.md](load_layout.md)):

![load layout](load_layout.png)

The buffer, with the followers on the axis above the sinks in columns p n n p | n p p n (`make buffer-png`, [buffer_layout.md](buffer_layout.md)):

![buffer layout](buffer_layout.png)

The sequencer routed by the kit's OpenROAD flow (`make seq-flow-png`):

![sequencer layout](sequencer_layout.png)

## Four-channel slice controller

The slice (README, Four-channel slice) shares one sequencer and one 24-bit word among its four channels. The word shifts in on sdi at rising clk edges while load is high, most significant bit first, and takes effect on the first rising edge after load falls.

| Bits | Field | Reset value |
|---|---|---|
| 23:20 | phase3, channel 3's rotator state, 22.5 degrees a step | 0 |
| 19:16 | phase2 | 0 |
| 15:12 | phase1 | 0 |
| 11:8 | phase0 | 0 |
| 7:4 | enable[3:0], one bit for each channel | 0 |
| 3:0 | trim, the slice's lattice RC trim, about 3.4 % of capacitance a code | 8 |

rst_n is the slice's power-on reset. It clears the gain code and the word alike, so after a reset every phase is 0, every channel is disabled and the trim is at its nominal code, and the word must be loaded again. A line's mute between echoes is therefore a start with start_code 0 and step_clocks 0, never a reset: the code walks to 0 within eight clocks and holds there, and the word, the phases and the enables stay as loaded. With any other step_clocks the ramp would climb again after the walk. A word loaded during a ramp takes effect without disturbing the ramp.

## Limitations

- HD3 meets the stretch row's 55 dB with 2.2 dB to spare at slow_cold (57.2 dB) and 1.9 dB at ff, 1.14 V, 70 C (56.9 dB, doc/crossings.md). The split decks (`make hd3-split`) still show the fixed PMOS loads as its source, at 59.9 dB for the load with the buffer at slow_cold against 81.5 dB for the transconductors.
- The drawn core, load and buffer are simulated from Magic's extraction with their fingers merged into multi-finger devices. Both that netlist and Magic's single fingers carry the drawn diffusion (for an 80/1 switch of 8 fingers, 15.2 um2 and 83.04 um of drain, which is also the kit's own formula). They differ by the gate's outer fringe, which the kit's model card scales as 1/ng, so the merged netlist is the device as the kit models it and the single fingers would carry about 0.47 pF more at each summing node. That would move the 5 MHz phase by about 2.8 degrees and the gain by about 0.1 dB at every code alike (doc/failures.md).
- The bias and the drivers are not drawn. They are simulated from schematics with estimated wire loads.
- Extracted devices carry the kit's pre_layout=0, under which the model card shortens the gate overlap and the charge length and leaves that capacitance to the extraction. Magic's extraction gives back little of it (1.0 fF between a follower's gate and its source), so an extracted node is lighter than its schematic. At the buffer output the schematic gives 444 fF and the extraction 432 fF at tt although the extraction adds 76 fF of wiring ([buffer_layout.md](buffer_layout.md)). The difference is under 1 % of the 2 pF load, and it is the same at every code.
- ngspice has no periodic noise analysis, so the noise figure is from .noise at a static code with the sequencer idle.
- Offset per code in the model is the top-code sigma scaled by 8/N, not a block run.
