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
| vga_halfpair | 80/1 input pair, 1 x 12 um rppd degeneration a side, 200/2 tail with a 200/1 cascode (50 uA) |
| vga_quad | four 80/1 cascode switches, straight and crossed |
| vga_driver | s and x paths with strong pull-ups and weak pull-downs on vdrv, so the rising gate leads |
| vga_load | 720/1 PMOS loads with a 100/1 controlled part, 2 x 31.3 um rppd differential resistor, degenerated five-transistor CMFB amplifier with a series-zero MIM compensation |
| vga_buffer | 40/0.5 NMOS followers with cascoded sinks into 2 pF |
| vga_core | 16 half-pairs and 16 quads, drawn (`layout/vga_core.tcl`) |
| vga_sequencer | thermometer ramp in SystemVerilog, synthesised to sg13g2_stdcell and routed by the kit's OpenROAD flow |

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| inp, inn | in | within 30 mV of vcmi | differential input from a 1 kOhm differential source |
| vcmi | out | 0.60 to 0.78 V over the corners and crossings | input common-mode reference for the preceding stage, gates only, at most 2 pF, no DC load |
| outp, outn | out | common mode 0.44 to 0.64 V over the corners and crossings | buffered output into 2 pF per side, 0.4 Vpp differential full scale |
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

The figures below come from one whole run of `signoff run signoff/reechogain.toml` on commit ee64f22, the run that CI makes. They are worst over tt, slow_cold and fast_hot unless a corner is named. The drawn core is simulated from its extraction and every other block from its schematic with estimated wire loads.

| Parameter | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| gain at code 8, 5 MHz | | 18.05 dB (17.80 dB at fast_hot) | tt | extracted core |
| gain step error, codes 1 to 8 against 20log10(N/8) | at most 0.2 dB | 0.00035 dB | fast_hot | extracted core |
| gain step error, 30 mismatch samples | at most 0.2 dB | 0.102 dB | tt | extracted core |
| phase spread across codes 1 to 8, 5 MHz | at most 1.0 deg (0.3 deg stretch) | 0.0016 deg | fast_hot | extracted core |
| phase at 5 MHz | | -17.3 to -18.3 deg | all | extracted core |
| mute depth, code 0 against code 8 | | below -140 dB | all | extracted core |
| supply current change across codes | at most 1 % | 0.0073 % | fast_hot | extracted core |
| input offset, top code, sigma | at most 3 mV | 0.49 mV | tt | extracted core, 30 samples |
| gain mismatch, top code, sigma | at most 0.1 dB | 0.038 dB | tt | extracted core, 30 samples |
| input noise, top code, 5 MHz, source excluded | at most 10 nV/rtHz | 6.73 nV/rtHz | fast_hot | extracted core |
| HD3 rejection at 0.4 Vpp out, top code, 5 MHz (stretch) | at least 55 dB | 47.5 dB, missed | slow_cold | extracted core |
| power, all supplies, clock running | at most 1.7 mW | 1.380 mW | tt | extracted core |
| channel gain error through the ramp | at most 0.5 dB | 0.143 dB | tt | extracted core, transient |
| channel vector error through the ramp | at most 3 % | 1.78 % | slow_cold | extracted core, transient |
| CMFB phase margin | 60 to 180 deg | 70.4 deg | fast_hot | extracted core |
| start-up from 0 V | at most 5 us | 3.73 us | fast_hot | extracted core |
| model against the channel's gain | at most 0.2 dB | 0.046 dB | slow_cold | model |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | RTL and synthesised netlist |
| sequencer setup and hold slack, 20 MHz, 5 % derate | at least 0 ns | 8.99 ns, 0.20 ns | slow and fast Liberty | routed sequencer |
| route and antenna violations | 0 | 0 | | routed sequencer |

The full table of every row, with its limit, worst figure, corner and netlist, is generated from the same run in [electrical_table.md](electrical_table.md).

## Typical curves

Gain and phase against frequency at every code, extracted core, tt (`make curves`):

![gain and phase](gain_phase.png)

Phase at 5 MHz against code at each corner, extracted core (`make curves`):

![phase against code](phase_code.png)

Input-referred noise at the top code, source excluded, extracted core, tt (`make curves`):

![noise](noise.png)

HD3 at the top code and 5 MHz against differential output level, extracted core, tt (`make curves`). The stretch row asks for 55 dB of rejection at 0.4 Vpp.

![HD3 against level](hd3_level.png)

The channel output through the ramp from code 1 to 8 with a 5 MHz burst, the sequencer running in d_cosim, extracted core, tt (`make channel`):

![channel ramp](channel_ramp.png)

## Layout

The drawn core, 16 half-pairs and 16 quads in eight cells of A1 B1 B2 A2 columns, centre-out in thermometer order, with the summing pair shielded on Metal4 (`make core-png`):

![core layout](core_layout.png)

The sequencer routed by the kit's OpenROAD flow (`make seq-flow-png`):

![sequencer layout](sequencer_layout.png)

## Limitations

- HD3 misses the stretch row's 55 dB at every corner (47.5 to 49.7 dB at 0.4 Vpp out). In a tt run on the schematic the summing nodes already showed 48.2 dB against 48.3 dB at the outputs, so the degenerated half-pairs or the PMOS loads set it, and the buffer adds little.
- The drawn core is simulated from Magic's extraction with its fingers merged into multi-finger devices. Both that netlist and Magic's single fingers carry the drawn diffusion (for an 80/1 switch of 8 fingers, 15.2 um2 and 83.04 um of drain, which is also the kit's own formula). They differ by the gate's outer fringe, which the kit's model card scales as 1/ng, so the merged netlist is the device as the kit models it and the single fingers would carry about 0.47 pF more at each summing node. That would move the 5 MHz phase by about 2.8 degrees and the gain by about 0.1 dB at every code alike (doc/failures.md).
- The bias, load, buffer and drivers are not drawn. They are simulated from schematics with estimated wire loads.
- ngspice has no periodic noise analysis, so the noise figure is from .noise at a static code with the sequencer idle.
- Offset per code in the model is the top-code sigma scaled by 8/N, not a block run.
