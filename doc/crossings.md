Written by benches/crossings.py through `make crossings`. Edit the script, not this file.

# Crossings

The locked corners (tt, slow_cold and fast_hot) are run by CI. The crossings below are the other ends of the specification's ranges, and the shortest bench of each block is run once at each of them outside CI. Every figure comes from the channel configuration, with the drawn core as its merged extraction and the other blocks as schematics with their estimated wire loads.

- fast_hot_1v14: ff, 1.14 V, 70 C, rppd, MIM and HBT at wcs (fast and hot at the low supply, passives slow)
- slow_hot_1v14: ss, 1.14 V, 70 C, rppd, MIM and HBT at bcs (slow and hot at the low supply, passives fast)
- slow_cold_1v26: ss, 1.26 V, 0 C, rppd, MIM and HBT at bcs (slow and cold at the high supply, passives fast)
- fast_hot_cm_low: ff, 1.26 V, 70 C, rppd, MIM and HBT at bcs, cm_offset = -0.03 (fast_hot with the input common mode 30 mV below vcmi)

Every bench takes the input common mode from vcmi plus cm_offset, which a crossing sets as a corner parameter.

Figures are as signoff sim printed them, and the op voltages are rounded to 1 mV. A figure in bold misses a binding row that holds at that crossing. The command column gives the run at CROSSING.

| Figure | Limit | fast_hot_1v14 | slow_hot_1v14 | slow_cold_1v26 | fast_hot_cm_low | Command |
|---|---|---|---|---|---|---|
| gain step error (dB) | at most 0.2, gain_step_error | 0.00058082 | 1.1772e-05 | 2.8322e-06 | 0.00030444 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml codes --corner CROSSING --out build/crossings/codes-CROSSING` |
| phase spread (deg) | at most 1, phase_spread<br>at most 0.3 (stretch), phase_spread_stretch | 0.0018373 | 3.9971e-05 | 5.2303e-05 | 0.001698 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml codes --corner CROSSING --out build/crossings/codes-CROSSING` |
| mute depth, code 0 against code 8 (dB) |  | -139.18 | -146.03 | -147.86 | -141.31 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml codes --corner CROSSING --out build/crossings/codes-CROSSING` |
| supply current change (%) | at most 1, supply_current_change | 0.006923 | 8.773e-05 | 0 | 0.0071836 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml idd --corner CROSSING --out build/crossings/idd-CROSSING` |
| input noise (nV/rtHz) | at most 10, input_noise | 7.5323 | 6.7513 | 5.8704 | 6.7203 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml noise --corner CROSSING --out build/crossings/noise-CROSSING` |
| CMFB phase margin (deg) | 60 to 180, cmfb_stability | 79.169 | 72.519 | 74.835 | 70.301 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml cmfb_loop --corner CROSSING --out build/crossings/cmfb_loop-CROSSING` |
| CMFB unity-gain frequency (MHz) |  | 0.86538 | 0.92395 | 1.1804 | 0.93078 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml cmfb_loop --corner CROSSING --out build/crossings/cmfb_loop-CROSSING` |
| start-up (us) | at most 5, startup | 3.6448 | 3.4544 | 3.3753 | 3.7362 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml startup --corner CROSSING --out build/crossings/startup-CROSSING` |
| reference loop overshoot (%) | at most 5, reference_loop_stability | 0.0041157 | 0.87232 | 0.15601 | 1.3183 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml bias_loops --corner CROSSING --out build/crossings/bias_loops-CROSSING` |
| vdrv loop overshoot (%) | at most 5, vdrv_loop_stability | 0 | 0 | 0 | 0 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml bias_loops --corner CROSSING --out build/crossings/bias_loops-CROSSING` |
| channel gain error (dB) | at most 0.5 (tt only), channel_gain | 0.5926 | 0.826 | 0.2107 | 0.357 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml channel --corner CROSSING --out build/crossings/channel-CROSSING` |
| channel vector error (%) | at most 3, channel_codes | 2.3363 | 1.9381 | 1.0772 | 1.2279 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml channel --corner CROSSING --out build/crossings/channel-CROSSING` |
| driver gate dip below vdrv (mV) |  | 13.73 | 24.269 | 22.394 | 12.114 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml channel --corner CROSSING --out build/crossings/channel-CROSSING` |
| vdda current (uA) |  | 1141.1 | 1139.9 | 1147.1 | 1155.4 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| vcmi (V) |  | 0.618 | 0.678 | 0.763 | 0.640 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| vocm (V) |  | 0.861 | 0.860 | 0.951 | 0.952 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| vdrv (V) |  | 0.817 | 0.876 | 0.985 | 0.862 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |
| output common mode (V) |  | 0.559 | 0.475 | 0.526 | 0.644 | `signoff sim -j 1 --samples 0 build/crossings/crossings.toml op --corner CROSSING --out build/crossings/op-CROSSING` |

## Misses

- Every figure meets every row that holds at its crossing.
