Written by doc/curves/electrical_table.py through `make electrical-table` from `build/signoff/reechogain/report.json`, a whole run of `signoff run signoff/reechogain.toml` by signoff 1.6c with the verdict PASS. Edit the script, not this file.

# Electrical characteristics

Each row of the channel's configuration is listed with its limit, the worst figure of the run over the corners and samples that the row holds at, and the netlist that gave it. Stretch rows gate nothing.

The run's 34 inputs equal the files in the working tree at commit b976bc0.

| Row | Limit | Worst | Where | Netlist | Status | Conditions |
|---|---|---|---|---|---|---|
| gain_step_error | at most 0.2 dB | 0.0003781 dB | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | worst code against 20log10(N/8) relative to the top code, AC at 5 MHz, each static code, extracted core |
| phase_spread | at most 1 deg | 0.001264 deg | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | largest minus smallest phase across the eight codes at 5 MHz, extracted core |
| supply_current_change | at most 1 % | 0.004466 % | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | analog supply current across the eight static codes, largest minus smallest over the mean, extracted core |
| input_offset | at most 3 mV, sigma of 30 samples | 0.3353 mV | tt, sigma of 30 samples | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | input-referred offset at the top code, untrimmed, mismatch, schematic or better |
| gain_mismatch | at most 0.1 dB, sigma of 30 samples | 0.02253 dB | tt, sigma of 30 samples | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | top-code gain at 5 MHz, mismatch, extracted core |
| input_noise | at most 10 nV/rtHz | 6.778 nV/rtHz | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | input-referred noise at the top code, 5 MHz, .noise with the 1 kOhm source noiseless, schematic or better |
| power | at most 1.7 mW (tt only) | 1.42 mW | tt | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | all supplies, sequencer clock running, from a transient |
| phase_spread_stretch | at most 0.3 deg | 0.001264 deg | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | stretch, met | as phase_spread |
| hd3 | at least 55 dB | 57.24 dB | slow_cold | extracted vga_core, vga_load, vga_buffer, other blocks schematic | stretch, met | fundamental over third harmonic at 0.4 Vpp differential out, top code, 5 MHz (HD3 of -55 dBc or less) |
| channel_gain | at most 0.5 dB (tt only) | 0.2128 dB | tt | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | whole channel in transient, sequencer stepping every code under a 5 MHz burst from a 1 kOhm source, worst dwell against 20log10(N) dB |
| channel_codes | at most 3 % | 0.5322 % | slow_cold | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | whole channel in transient, sequencer stepping every code, worst dwell's complex gain against N/8 of the top-code dwell |
| cmfb_stability | 60 to 180 deg | 78.6 deg | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | phase margin of the common-mode feedback loop, loop broken without changing its operating point |
| startup | at most 5 us | 4.452 us | slow_cold | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | supply ramp from 0 V with every node at 0 and the reference current present, until the summing-node common mode is within 10 mV of vocm and vcmi, vocm and a tail current are at their operating values |
| model_agreement | at most 0.2 dB | 0.04396 dB | slow_cold | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | worst code, model gain from block runs at this corner against the channel's AC gain at 5 MHz |
| sequencer_bench | at most 0 (tt only) | 0 | tt | command bench, as printed | met | self-checking bench against a reference model of the ramp |
| sequencer_reset | at most 0 (tt only) | 0 | tt | command bench, as printed | met | Icarus reset test, outputs sampled after reset, any X or Z counts |
| flow_setup_slack | at least 0 ns (tt only) | 8.989 ns | tt | command bench, as printed | met | worst setup slack of the routed sequencer over the slow and fast corners |
| flow_hold_slack | at least 0 ns (tt only) | 0.1992 ns | tt | command bench, as printed | met | worst hold slack of the routed sequencer over the slow and fast corners |
| flow_route | at most 0 (tt only) | 0 | tt | command bench, as printed | met | detailed-route and antenna violations of the routed sequencer |
| gain_step_error_mismatch | at most 0.2 dB, every one of 30 samples (tt, slow_cold, fast_hot only) | 0.1077 dB | slow_cold sample 24 | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | gain_step_error on every one of 30 fixed-seed mismatch samples, every code from 1 to 8 |
| phase_spread_mismatch | at most 1 deg, every one of 30 samples (tt, slow_cold, fast_hot only) | 0.0131 deg | fast_hot sample 24 | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | phase_spread on every one of 30 fixed-seed mismatch samples |
| input_offset_extremes | at most 3 mV, sigma of 30 samples (slow_cold, fast_hot only) | 0.3415 mV | fast_hot, sigma of 30 samples | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | input_offset at slow_cold and fast_hot, sigma of 30 fixed-seed samples |
| gain_mismatch_extremes | at most 0.1 dB, sigma of 30 samples (slow_cold, fast_hot only) | 0.0241 dB | fast_hot, sigma of 30 samples | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | gain_mismatch at slow_cold and fast_hot, sigma of 30 fixed-seed samples |
| code_step_settling | at most 300 ns | 47.4 ns | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | output within 0.1 % of its amplitude of the stepped 5 MHz sine after a code step, steps 1 to 2 and 7 to 8 |
| reference_loop_stability | at most 5 % | 0.8528 % | fast_hot | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | vbn overshoot on a 5 % step of the reference current, the follower loop that drives the tail gates |
| vdrv_loop_stability | at most 5 % | 0 % | tt | extracted vga_core, vga_load, vga_buffer, other blocks schematic | met | vdrv overshoot on a 1 uA load step, the amplifier loop that holds the switch on-gates |
