# Drawn load

vga_load holds the PMOS loads of both summing nodes, the load resistor with its common-mode sense tap, the CMFB amplifier and its compensation. It is drawn by `layout/vga_load.tcl`, one Magic script that places the kit's device generators (sg13_lv_pmos, sg13_lv_nmos, rppd, cap_cmim) and joins them with straight wires and via stacks (`make load`). The block is 188.8 um by 91.0 um (17,181 um2).

![vga_load](load_layout.png)

## What is drawn

| Device | Schematic | Drawn as |
|---|---|---|
| fixed loads XMFP, XMFN | 720/1, ng=72 | four devices of 18 fingers of 10/1 a side, rows A and B |
| controlled loads XMCP, XMCN | 100/1, ng=10 | two devices of 5 fingers of 10/1 a side, rows C and D |
| CMFB mirror XMAP1, XMAP2 | 10/1 | one finger each, at the ends of rows C and D |
| load resistor XRLP, XRLN | rppd 2/28 | two straight halves about the sense tap |
| CMFB inputs XMA1, XMA2 | 1/4, ng=2 | two fingers of 0.5/4 each, A B B A |
| degeneration XRA1, XRA2 | rppd 0.5/57 | side by side above the tail |
| CMFB tail XMAT | 8/2 | one finger below the degeneration |
| zero resistor XRZ | rppd 0.5/60 | beside the degeneration |
| compensation XCC1, XCC2 | cap_cmim 40 x 40 | two MIMs whose top plates (nz) meet on TopMetal1 |

The summing pair runs through the middle of the load array on Metal4, sn and sp between three vss lines under a vss Metal5 cover, as in the core. Every drain strap rises on Metal3 through the pair and lands with one via on its own line. The CMFB amplifier and the resistors stand to the right of the array inside a p+ ring, with the two MIMs beyond it. The nwell of the loads is tied by an n+ strip on every column boundary.

## Matching

- The loads stand in four rows about the summing pair: controlled C, fixed A, the pair, fixed B, controlled D. Row A holds columns P N N P and row B holds N P P N, while C holds P N and D holds N P. Every load of a side therefore has its centroid on the centre of the pair, in both directions, and B and D are mirror images of A and C.
- The load resistor halves meet at the sense tap on the axis of the pair and mirror each other about it, so the sp and sn leads have the same length and via count.
- The CMFB input devices are placed A B B A with the outer two mirrored, so both inputs share one centroid.

## Verification

`signoff run signoff/load.toml -j 2` judges the drawn load alone, and the table gives its result on commit 8319f60 (SIGNOFF PASS). It runs the kit's KLayout DRC deck, Magic and Netgen LVS against `spice/vga_load.spice`, capacitance extraction, and the row load_cmfb_stability on the extracted load, with the rest of the channel as schematics. The load is simulated from Magic's netlist with its 171 fingers merged back into the 9 drawn MOS devices (`make load-extracted`), the same netlist that the channel configuration reads.

| Check | Result |
|---|---|
| DRC | no violation (density and antenna rules not run) |
| LVS | 16 devices and 9 ports match |
| pex | 645.5 fF of wiring capacitance, capacitance only |
| load_cmfb_stability, 60 to 180 deg | 86.1 deg at tt, 89.9 at slow_cold, 79.0 at fast_hot |

In the merged netlist each summing node carries 113.4 fF of extracted wiring capacitance, and sp and sn agree within 0.1 fF. Of it, 39.4 fF goes to vdda, 35.7 fF to vss, 29.9 fF to vbp, 4.1 fF to vctl and 3.1 fF between sp and sn. The drawn drains of the loads give each node 158.8 um2 of p+ diffusion (136.8 um2 fixed, 22.0 um2 controlled), which the merged netlist passes to the models as ad and as.

## In the channel

The channel configuration (`signoff/reechogain.toml`) lists vga_load with its layout and merged netlist, so every row that names the load runs on its extraction, beside the extracted core. The load never carried estimated wire loads of its own, so none were removed. The figures below come from `signoff run signoff/reechogain.toml --only faults -j 2` on commit 8319f60, whose clean pass ran every row of the configuration on an unpatched copy. All 21 items passed there, with the bias, drivers and buffer still schematics.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_step_error | at most 0.2 dB | 7.8e-6 | 3.2e-6 | 3.8e-4 |
| phase_spread | at most 1.0 deg | 3.1e-5 | 5.7e-5 | 1.3e-3 |
| cmfb_stability | 60 to 180 deg | 86.0 | 89.7 | 78.9 |
| startup | at most 5 us | 3.61 | 4.44 | 3.41 |
| hd3 (stretch) | at least 55 dB | 58.8 | 57.2 | 60.6 |
| channel_gain | at most 0.5 dB, tt only | 0.213 | | |
| channel_codes | at most 3 % | 0.41 | 0.53 | 0.29 |
| model_agreement | at most 0.2 dB | 0.042 | 0.044 | 0.038 |
| input_noise | at most 10 nV/rtHz | 6.64 | 6.67 | 6.78 |
| power | at most 1.7 mW, tt only | 1.42 | | |

With 30 mismatch samples at tt, gain_step_error reaches 0.104 dB and phase_spread 0.011 deg at worst.

The same benches were run with `signoff sim ... -j 1` on a copy of the configuration without the load's layout key, to see what the drawing changes. At tt the schematic load gives 81.3 deg of CMFB phase margin (unity gain at 1.32 MHz against 1.61 MHz extracted), 17.890 dB and -17.246 degrees at code 8 against 17.888 dB and -17.285 degrees, and 58.9 dB of HD3 against 58.8 dB. At slow_cold it starts up in 4.62 us against 4.44 us. The crossings were not run on the extracted load.

The planted fault `tests/faults/cmfb_inputs_swapped.patch` exchanges the CMFB inputs in the layout script and the schematic alike, so LVS still matches and the merged netlist is rebuilt from the faulted layout. In the same run its loop gain never reached unity, and cmfb_stability failed at all three corners.
