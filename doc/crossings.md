Written by benches/crossings.py through `make crossings`. Edit the script, not this file.

# Crossings

The locked corners (tt, slow_cold and fast_hot) are run by CI. The crossings below are the other ends of the specification's ranges, and the shortest bench of each block is run once at each of them outside CI. Every figure comes from the channel configuration, with the drawn core, load and buffer as their merged extractions and the bias and drivers as schematics with their estimated wire loads.

- fast_hot_1v14: ff, 1.14 V, 70 C, rppd, MIM and HBT at wcs (fast and hot at the low supply, passives slow)
- slow_hot_1v14: ss, 1.14 V, 70 C, rppd, MIM and HBT at bcs (slow and hot at the low supply, passives fast)
- slow_cold_1v26: ss, 1.26 V, 0 C, rppd, MIM and HBT at bcs (slow and cold at the high supply, passives fast)
- fast_hot_cm_low: ff, 1.26 V, 70 C, rppd, MIM and HBT at bcs, cm_offset = -0.03 (fast_hot with the input common mode 30 mV below vcmi)

Every bench takes the input common mode from vcmi plus cm_offset, which a crossing sets as a corner parameter.

Figures are as signoff sim printed them, and the op voltages are rounded to 1 mV. A figure in bold misses a binding row that holds at that crossing. The command column gives the run at CROSSING.

| Figure | Limit | fast_hot_1v14 | slow_hot_1v14 | slow_cold_1v26 | fast_hot_cm_low | Command |
|---|---|---|---|---|---|---|
| gain step error (dB) | at most 0.2, gain_step_error | 0.0005339 | 1.0848e-05 | 2.3672e-06 | 0.00033709 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml codes --corner CROSSING --out build/crossings/codes-CROSSING` |
| phase spread (deg) | at most 1, phase_spread<br>at most 0.3 (stretch), phase_spread_stretch | 0.0014593 | 3.7577e-05 | 4.5252e-05 | 0.0013104 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml codes --corner CROSSING --out build/crossings/codes-CROSSING` |
| mute depth, code 0 against code 8 (dB) |  | -136.75 | -146.13 | -148.31 | -139.18 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml codes --corner CROSSING --out build/crossings/codes-CROSSING` |
| supply current change (%) | at most 1, supply_current_change | 0.0043916 | 0 | 0 | 0.0046051 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml idd --corner CROSSING --out build/crossings/idd-CROSSING` |
| input noise (nV/rtHz) | at most 10, input_noise | 7.5871 | 6.7948 | 5.9207 | 6.7698 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml noise --corner CROSSING --out build/crossings/noise-CROSSING` |
| HD3 rejection at full scale (dB) | at least 55 (stretch), hd3 | 56.9 | 58.034 | 60.008 | 60.719 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml hd3 --corner CROSSING --out build/crossings/hd3-CROSSING` |
| CMFB phase margin (deg) | 60 to 180, cmfb_stability | 85.851 | 77.826 | 84.169 | 76.744 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml cmfb_loop --corner CROSSING --out build/crossings/cmfb_loop-CROSSING` |
| CMFB unity-gain frequency (MHz) |  | 1.2756 | 1.2533 | 1.8445 | 1.25 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml cmfb_loop --corner CROSSING --out build/crossings/cmfb_loop-CROSSING` |
| start-up (us) | at most 5, startup | 3.2909 | 3.8001 | 3.9789 | 3.4658 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml startup --corner CROSSING --out build/crossings/startup-CROSSING` |
| reference loop overshoot (%) | at most 5, reference_loop_stability | 0 | 0.5031 | 0.045292 | 0.84459 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml bias_loops --corner CROSSING --out build/crossings/bias_loops-CROSSING` |
| vdrv loop overshoot (%) | at most 5, vdrv_loop_stability | 0 | 0 | 0 | 0 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml bias_loops --corner CROSSING --out build/crossings/bias_loops-CROSSING` |
| channel gain error (dB) | at most 0.5 (tt only), channel_gain | 0.5211 | 0.8876 | 0.0339 | 0.5628 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml channel --corner CROSSING --out build/crossings/channel-CROSSING` |
| channel vector error (%) | at most 3, channel_codes | 0.5077 | 0.4121 | 0.3376 | 0.2877 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml channel --corner CROSSING --out build/crossings/channel-CROSSING` |
| driver gate dip below vdrv (mV) |  | 51.233 | 102.66 | 96.784 | 49.41 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml channel --corner CROSSING --out build/crossings/channel-CROSSING` |
| vdda current (uA) |  | 1161.3 | 1156.2 | 1191.1 | 1172.6 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| vcmi (V) |  | 0.462 | 0.522 | 0.590 | 0.467 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| vocm (V) |  | 0.767 | 0.766 | 0.846 | 0.848 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| vdrv (V) |  | 0.664 | 0.723 | 0.815 | 0.691 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| output common mode (V) |  | 0.476 | 0.393 | 0.433 | 0.552 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |

## Misses

- Every figure meets every row that holds at its crossing.
