# Drawn buffer

The buffer (vga_buffer) is drawn by `layout/vga_buffer.tcl`, a Magic script on the kit's sg13_lv_nmos generator, and matches `spice/vga_buffer.spice` device for device. It holds the two followers (40/0.5 in 4 fingers) and the two cascoded sinks (a 400/1 cascode over a 400/2 tail, 40 fingers each). The cell is 270.7 by 46.3 um (12,540 um²). `make buffer` writes the GDS, and `make buffer-png` draws the picture below.

![buffer layout](buffer_layout.png)

## Floorplan

- Each sink is split into four columns of ten fingers, with the tail below its cascode. The eight columns run p n n p | n p p n about the cell's axis, so the right half is the left half mirrored with p and n exchanged, and both sinks have their centroid on the axis.
- A dummy column (tail and cascode, every terminal on vss) closes each end of the row.
- The followers sit on the axis above the sinks, outp's 4 um to the left and outn's 4 um to the right. Their drains share one vdda strap.
- Each cascode drain takes the odd stripes of its column, 20 inner stripes in all, so the output carries the smaller junction. The followers put their outputs on the two inner stripes for the same reason.
- Substrate tap strips run between all columns and along the bottom, and every vss track is tied to them.

## Routing and matching

Horizontal tracks on Metal2 span all eight active columns, so the p and n track of each pair have exactly the same length. From the bottom they are vbn, the cascode sources (ns_p, ns_n), vbc and the outputs (outp, outn). Each signal pair lies between two vss tracks with a third between its own two tracks. Both sides therefore see the same neighbours, and the coupling between them, which counts twice in a differential load, becomes capacitance to vss. In each column a Metal3 lane connects the tail drain and cascode source to its ns track, and a second lane connects the cascode drain to its output track. Each lane crosses both tracks of its pair, so a p lane and an n lane are alike.

Extracted wiring capacitance per net (Magic's capacitance through `make buffer-extracted`, summed over every coupling capacitor in the merged netlist):

| Net | p side (fF) | n side (fF) | Between p and n (fF) |
|---|---|---|---|
| output (outp, outn) | 75.6 | 75.5 | 0.82 |
| cascode source (nsp, nsn) | 139.0 | 138.6 | 0.71 |
| follower gate (sp, sn) | 5.07 | 5.07 | 0.02 |

The couplings from one side's output to the other side's cascode source are 0.04 and 0.01 fF. Before the guard tracks were added, the first cut had ns_p beside vbn and ns_n beside the cascode drains, and 19.6 fF between nsp and nsn (see doc/failures.md).

## Output capacitance

The schematic carried no wire load on the outputs, so the estimate there was 0 fF of wiring. The extraction adds 75.6 fF on outp and 75.5 fF on outn. The buffer_outcap bench measures the whole capacitance at outp at 5 MHz with the follower gates held at vocm (`signoff sim signoff/buffer.toml buffer_outcap --corner tt,slow_cold,fast_hot -j 1`, on the extraction and with --schematic):

| Corner | Schematic (fF) | Extracted (fF) | Change (fF) |
|---|---|---|---|
| tt | 444.2 | 431.5 | -12.7 |
| slow_cold | 447.3 | 437.0 | -10.2 |
| fast_hot | 450.1 | 434.0 | -16.2 |

The extracted node is lighter even though it carries the wiring. The extracted devices carry pre_layout=0, under which the kit's model card shortens the gate overlap (lov by 9 nm) and the charge length (dlq by 20 nm), because it expects the extraction to supply that part. The same bench at tt on the schematic with pre_layout=0 set on its six devices (a one-off edit of the build copy, not committed) gave 358.2 fF, so this accounts for 86.0 fF. The wiring adds 75.6 fF to that, and the followers' outputs on their inner stripes take 2.3 fF off. Magic finds only 1.0 fF between a follower's gate and its source, so the part that the kit leaves to the extraction is probably not all there. Either way the difference is under 1 % of the 2 pF sampling capacitor.

## Verification

`signoff run signoff/buffer.toml -j 2` at commit 2c45ade ends SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC (kit's KLayout deck) | no violation |
| LVS (Magic and Netgen) | 6 devices and 8 ports match, the shorted dummies dropped |
| pex | 763.8 fF of wiring, capacitance only |
| buffer_phase_spread, at most 1.0 deg | 3.0e-5 deg at tt, 6.7e-7 at slow_cold, 1.5e-3 at fast_hot |

The row is the codes bench with the extracted buffer in an otherwise schematic channel. Density and antenna rules were not run. Mismatch of the drawn buffer was not simulated.

In signoff/reechogain.toml the buffer is simulated from its extraction with its fingers merged. The channel benches below ran at tt only with `signoff sim signoff/reechogain.toml BENCH --corner tt -j 1` on the layout of commit 29de110, with the core and the buffer extracted and the bias, load and drivers as schematics. The schematic column comes from the same configuration with the vga_buffer entry removed.

| Figure | Extracted buffer | Schematic buffer | Limit |
|---|---|---|---|
| gain at code 8 (dB) | 17.890 | 17.890 | |
| phase at code 8, 5 MHz (deg) | -17.244 | -17.247 | |
| gain_step_error (dB) | 7.8e-6 | 7.8e-6 | at most 0.2 |
| phase_spread (deg) | 3.1e-5 | 3.1e-5 | at most 1.0 |
| gain_step_error_mismatch, 30 samples (dB) | 0.104 | not run | at most 0.2 |
| phase_spread_mismatch, 30 samples (deg) | 0.011 | not run | at most 1.0 |
| hd3 rejection at 0.39 Vpp out (dB) | 58.99 | 58.96 | at least 55 (stretch) |
| input noise at 5 MHz (nV/rtHz) | 6.64 | 6.64 | at most 10 |
| CMFB phase margin (deg) | 81.2 | 81.4 | at least 60 |
| channel_gain (dB) | 0.211 | 0.211 | at most 0.5 |
| channel_codes (%) | 0.408 | 0.408 | at most 3 |
| model_agreement (dB) | 0.041 | not run | at most 0.2 |

The slow and fast corners of these benches were not run on the extracted buffer here.
