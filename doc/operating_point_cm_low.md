Written by benches/op_table.py through `make op-table`. Edit the script, not this file.

# Operating point

The channel is held at code 8 with the static fixture of the benches: kit inverters drive the therm bits, the 1 kOhm differential source takes its common mode from vcmi - 30 mV, and vcmi and each output carry 2 pF. Each case is a corner of a configuration that the script writes, run by `signoff sim` on the schematics of every block. The capacitor corner stays typical because no capacitor carries DC current, and the drawn core's extraction adds capacitance only. Core nodes and devices are read in cell 0, half A, whose quad has its straight gates tied to vdrv. Quad B of the same cell is switched by its driver, which runs from vdrv.

| Case | Process | vdda | Temperature | rppd | Signoff corner |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | tt |
| tt-w | tt | 1.20 V | 27 C | wcs |  |
| tt-b | tt | 1.20 V | 27 C | bcs |  |
| sc-w | ss | 1.14 V | 0 C | wcs | slow_cold |
| sc-b | ss | 1.14 V | 0 C | bcs |  |
| fh-w | ff | 1.26 V | 70 C | wcs |  |
| fh-b | ff | 1.26 V | 70 C | bcs | fast_hot |
| fx-w | ff | 1.14 V | 70 C | wcs |  |
| fx-b | ff | 1.14 V | 70 C | bcs |  |
| sx-w | ss | 1.14 V | 70 C | wcs |  |
| sx-b | ss | 1.14 V | 70 C | bcs |  |
| sv-w | ss | 1.26 V | 0 C | wcs |  |
| sv-b | ss | 1.26 V | 0 C | bcs |  |

## Stack nodes

Node voltages are in volts. The PMOS Vsd row is vdda less the summing-node common mode and its 0.11 V peak. The planned column gives slow_cold, fast_hot and ff at 1.14 V and 70 C from the headroom table of the architecture (reechogain architecture, Operating point and headroom). That plan had a cascoded tail. The channel now holds the tail's upper device on as a switch and gives the 0.15 V it took to the PMOS loads, so the tail drain sits below the plan and the PMOS Vsd above it.

| Node | Must hold | tt | tt-w | tt-b | sc-w | sc-b | fh-w | fh-b | fx-w | fx-b | sx-w | sx-b | sv-w | sv-b | Planned |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tail drain | tail device Vdsat plus the switch drop | 0.167 | 0.167 | 0.167 | 0.152 | 0.152 | 0.184 | 0.184 | 0.164 | 0.164 | 0.158 | 0.158 | 0.171 | 0.172 | 0.25 / 0.25 / 0.25 |
| input source | tail plus I_tail * Rs / 2 (80 mV) | 0.248 | 0.255 | 0.240 | 0.239 | 0.224 | 0.273 | 0.257 | 0.252 | 0.236 | 0.245 | 0.230 | 0.260 | 0.245 | 0.33 / 0.33 / 0.33 |
| vcmi | input source plus Vgs | 0.530 | 0.538 | 0.521 | 0.584 | 0.567 | 0.485 | 0.467 | 0.462 | 0.444 | 0.539 | 0.522 | 0.607 | 0.590 | 0.77 / 0.64 / 0.64 |
| input drain | source plus Vdsat plus 60 mV | 0.472 | 0.480 | 0.465 | 0.453 | 0.439 | 0.508 | 0.492 | 0.466 | 0.450 | 0.457 | 0.442 | 0.496 | 0.481 | 0.49 / 0.49 / 0.49 |
| vdrv (on-gates) | input drain plus switch Vgs | 0.743 | 0.752 | 0.735 | 0.786 | 0.770 | 0.709 | 0.691 | 0.664 | 0.646 | 0.740 | 0.723 | 0.832 | 0.815 | 0.95 / 0.82 / 0.82 |
| summing node CM (vocm) | vdrv - Vth_sw + 50 mV + 0.11 V | 0.803 | 0.803 | 0.804 | 0.762 | 0.763 | 0.845 | 0.845 | 0.764 | 0.764 | 0.763 | 0.763 | 0.843 | 0.843 | 0.71 / 0.71 / 0.71 |
| PMOS Vsd at the positive peak | at least Vdsat_p (0.17 V) | 0.287 | 0.287 | 0.286 | 0.268 | 0.267 | 0.305 | 0.305 | 0.266 | 0.266 | 0.267 | 0.267 | 0.307 | 0.307 | 0.32 / 0.44 / 0.32 |
| buffer output CM | sink Vds of 0.1 V at the negative peak | 0.452 | 0.452 | 0.452 | 0.358 | 0.358 | 0.552 | 0.552 | 0.477 | 0.476 | 0.393 | 0.393 | 0.433 | 0.433 | 0.22 / 0.36 / 0.36 |

Over these cases vcmi spans 0.444 to 0.607 V and the output common mode spans 0.358 to 0.552 V.

## Levels and supply current

| Level | tt | tt-w | tt-b | sc-w | sc-b | fh-w | fh-b | fx-w | fx-b | sx-w | sx-b | sv-w | sv-b |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vdda current (uA) | 1160.4 | 1156.8 | 1164.7 | 1146.5 | 1154.4 | 1164.7 | 1172.6 | 1146.8 | 1153.9 | 1133.5 | 1140.9 | 1165.9 | 1174.6 |
| tail tap (V) | 0.195 | 0.195 | 0.195 | 0.184 | 0.184 | 0.207 | 0.207 | 0.187 | 0.187 | 0.186 | 0.186 | 0.204 | 0.204 |
| drain level (V) | 0.484 | 0.492 | 0.476 | 0.468 | 0.453 | 0.515 | 0.499 | 0.474 | 0.458 | 0.471 | 0.456 | 0.510 | 0.495 |
| vocm reference (V) | 0.806 | 0.806 | 0.806 | 0.765 | 0.766 | 0.848 | 0.848 | 0.767 | 0.767 | 0.766 | 0.766 | 0.846 | 0.846 |
| vdrv (V) | 0.743 | 0.752 | 0.735 | 0.786 | 0.770 | 0.709 | 0.691 | 0.664 | 0.646 | 0.740 | 0.723 | 0.832 | 0.815 |
| vbn (V) | 0.224 | 0.224 | 0.224 | 0.282 | 0.282 | 0.156 | 0.156 | 0.156 | 0.156 | 0.233 | 0.233 | 0.282 | 0.282 |
| vbc (V) | 0.370 | 0.370 | 0.370 | 0.423 | 0.423 | 0.313 | 0.313 | 0.312 | 0.312 | 0.399 | 0.399 | 0.423 | 0.423 |
| vbp (V) | 0.755 | 0.755 | 0.755 | 0.638 | 0.638 | 0.885 | 0.885 | 0.766 | 0.766 | 0.669 | 0.669 | 0.757 | 0.757 |
| vctl (V) | 0.759 | 0.759 | 0.759 | 0.637 | 0.637 | 0.901 | 0.901 | 0.786 | 0.786 | 0.684 | 0.684 | 0.753 | 0.752 |

## Saturation margins

The margin is Vds - Vdsat in mV (Vsd - Vsdsat for PMOS), taken from the PSP103 operating-point outputs vds and vdss of the OSDI instance inside each kit subcircuit (for example @n.xdut.xload.xmfp.nsg13_lv_pmos[vdss]). Both are positive for an on PMOS. The model's vdss is larger than Vgs - Vth because it includes the few kT/q that a device needs to leave the linear region. At tt the fixed load (load XMFP) has Vgs - Vth = 91 mV and vdss = 144 mV, and the input device (halfpair XM1), near weak inversion, has 6 mV and 117 mV. The intrinsic gain confirms where vdss puts the edge. At tt the tail device (halfpair XMT) has a margin of 45 mV and gm/gds = 27.0. The tail's upper device (halfpair XMC) and its replica in the bias are held on from vdda and run as switches in the linear region, so their margins are negative by design (Vds 1 mV at tt) and the findings leave them out.

Negative margins are in bold and margins under 30 mV in italics. A device more than 100 mV below threshold is shown as off.

| Device | Group | tt | tt-w | tt-b | sc-w | sc-b | fh-w | fh-b | fx-w | fx-b | sx-w | sx-b | sv-w | sv-b |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| halfpair XM1 | input pair | 108 | 108 | 108 | 108 | 108 | 102 | 103 | 81 | 82 | 81 | 81 | 129 | 130 |
| halfpair XM2 | input pair | 108 | 108 | 108 | 108 | 108 | 102 | 103 | 81 | 82 | 81 | 81 | 129 | 130 |
| halfpair XMC | tail | **-613** | **-613** | **-613** | **-527** | **-527** | **-705** | **-706** | **-633** | **-633** | **-572** | **-572** | **-595** | **-594** |
| halfpair XMT | tail | 45 | 45 | 45 | 40 | 41 | 46 | 46 | _27_ | _26_ | _20_ | _20_ | 59 | 60 |
| quad A XMS1 | straight pair | 215 | 208 | 223 | 203 | 218 | 206 | 221 | 167 | 182 | 176 | 191 | 242 | 257 |
| quad A XMS2 | straight pair | 215 | 208 | 223 | 203 | 218 | 206 | 221 | 167 | 182 | 176 | 191 | 242 | 257 |
| quad B XMS1 | straight pair | 215 | 208 | 223 | 203 | 218 | 206 | 221 | 167 | 182 | 176 | 191 | 242 | 257 |
| quad B XMS2 | straight pair | 215 | 208 | 223 | 203 | 218 | 206 | 221 | 167 | 182 | 176 | 191 | 242 | 257 |
| load XMFP | fixed loads | 253 | 253 | 253 | 243 | 243 | 256 | 256 | 217 | 217 | 217 | 217 | 283 | 282 |
| load XMFN | fixed loads | 253 | 253 | 253 | 243 | 243 | 256 | 256 | 217 | 217 | 217 | 217 | 283 | 282 |
| load XMCP | controlled loads | 255 | 255 | 254 | 243 | 243 | 263 | 263 | 225 | 225 | 223 | 223 | 280 | 280 |
| load XMCN | controlled loads | 255 | 255 | 254 | 243 | 243 | 263 | 263 | 225 | 225 | 223 | 223 | 280 | 280 |
| load XMA1 | CMFB amplifier | 275 | 275 | 275 | 248 | 248 | 306 | 306 | 260 | 260 | 242 | 242 | 295 | 294 |
| load XMA2 | CMFB amplifier | 193 | 193 | 193 | 165 | 164 | 229 | 229 | 185 | 185 | 159 | 158 | 208 | 208 |
| load XMAT | CMFB amplifier | 239 | 236 | 242 | 170 | 175 | 302 | 308 | 233 | 239 | 160 | 166 | 238 | 243 |
| load XMAP1 | CMFB amplifier | 246 | 246 | 246 | 317 | 317 | 154 | 154 | 153 | 153 | 246 | 246 | 318 | 318 |
| load XMAP2 | CMFB amplifier | 327 | 327 | 327 | 399 | 399 | 230 | 230 | 226 | 225 | 328 | 328 | 403 | 403 |
| buffer XMFP | followers | 618 | 619 | 618 | 664 | 664 | 561 | 561 | 516 | 516 | 602 | 602 | 710 | 709 |
| buffer XMFN | followers | 618 | 619 | 618 | 664 | 664 | 561 | 561 | 516 | 516 | 602 | 602 | 710 | 709 |
| buffer XMSP | sinks | 195 | 194 | 195 | 123 | 124 | 261 | 261 | 188 | 188 | 107 | 107 | 196 | 196 |
| buffer XMSPT | sinks | _21_ | _21_ | _21_ | _19_ | _19_ | _25_ | _25_ | _22_ | _22_ | _20_ | _20_ | _22_ | _22_ |
| buffer XMSN | sinks | 195 | 194 | 195 | 123 | 124 | 261 | 261 | 188 | 188 | 107 | 107 | 196 | 196 |
| buffer XMSNT | sinks | _21_ | _21_ | _21_ | _19_ | _19_ | _25_ | _25_ | _22_ | _22_ | _20_ | _20_ | _22_ | _22_ |
| bias XMR0C | reference mirror | 312 | 312 | 312 | 455 | 455 | 141 | 141 | 144 | 144 | 319 | 319 | 452 | 452 |
| bias XMR0 | reference mirror | _25_ | _25_ | _25_ | _29_ | _29_ | _21_ | _21_ | _20_ | _20_ | _28_ | _28_ | _29_ | _29_ |
| bias XMRF | reference level shift | 829 | 829 | 829 | 720 | 720 | 941 | 941 | 820 | 820 | 739 | 739 | 841 | 841 |
| bias XMRD | reference level shift | 103 | 103 | 103 | 171 | 171 | _19_ | _19_ | _19_ | _19_ | 96 | 96 | 171 | 171 |
| bias XMBP | cascode bias | 687 | 687 | 687 | 583 | 583 | 788 | 788 | 669 | 669 | 581 | 581 | 702 | 702 |
| bias XMBC | cascode bias | 208 | 208 | 208 | 275 | 275 | 130 | 130 | 129 | 129 | 217 | 217 | 275 | 275 |
| bias XMPD | load mirror master | 301 | 301 | 301 | 368 | 368 | 216 | 216 | 215 | 215 | 311 | 311 | 368 | 368 |
| bias XMP0C | load mirror master | 491 | 491 | 491 | 396 | 396 | 587 | 587 | 470 | 470 | 375 | 375 | 513 | 513 |
| bias XMP0 | load mirror master | _30_ | _30_ | _30_ | _27_ | _27_ | 34 | 34 | 30 | 30 | _29_ | _29_ | 31 | 31 |
| bias XMAP | vcmi column | 526 | 518 | 535 | 422 | 439 | 616 | 634 | 519 | 537 | 441 | 458 | 519 | 536 |
| bias XMA | vcmi column | 138 | 138 | 137 | 208 | 206 | 55 | 53 | 52 | 50 | 135 | 133 | 210 | 209 |
| bias XMTAC | vcmi column | **-591** | **-591** | **-591** | **-503** | **-503** | **-688** | **-688** | **-615** | **-615** | **-551** | **-551** | **-571** | **-571** |
| bias XMTA | vcmi column | 73 | 73 | 73 | 72 | 73 | 69 | 69 | 49 | 49 | 48 | 48 | 92 | 92 |
| bias XMBP2 | drain level | 572 | 565 | 580 | 538 | 553 | 586 | 602 | 507 | 523 | 509 | 524 | 616 | 631 |
| bias XMSC | drain level | 147 | 147 | 147 | 146 | 146 | 138 | 137 | 99 | 99 | 97 | 98 | 185 | 185 |
| bias XMS | drain level | _20_ | _20_ | _20_ | _20_ | _20_ | _21_ | _20_ | _18_ | _18_ | _19_ | _19_ | _22_ | _22_ |
| bias XMSW | vdrv buffer | 601 | 594 | 609 | 571 | 586 | 609 | 625 | 532 | 548 | 542 | 557 | 648 | 663 |
| bias XMWC | vdrv buffer | 227 | 235 | 220 | 228 | 214 | 232 | 216 | 190 | 175 | 182 | 168 | 270 | 255 |
| bias XMW | vdrv buffer | _23_ | _23_ | _22_ | _22_ | _22_ | _24_ | _23_ | _22_ | _21_ | _23_ | _22_ | _24_ | _24_ |
| bias XMD1 | vdrv buffer | 442 | 435 | 449 | 393 | 407 | 477 | 491 | 395 | 410 | 365 | 380 | 474 | 488 |
| bias XMD2 | vdrv buffer | 391 | 393 | 389 | 504 | 501 | 257 | 253 | 250 | 246 | 392 | 388 | 512 | 508 |
| bias XMDT | vdrv buffer | 103 | 109 | 96 | 54 | 41 | 167 | 153 | 130 | 116 | 66 | 53 | 91 | 78 |
| bias XMDP1 | vdrv buffer | 278 | 278 | 278 | 346 | 346 | 191 | 190 | 190 | 189 | 283 | 283 | 347 | 347 |
| bias XMDP2 | vdrv buffer | 329 | 320 | 337 | 236 | 253 | 408 | 426 | 333 | 351 | 258 | 275 | 310 | 327 |

Off in every case and left out of the table: quad A XMX1, quad A XMX2, quad B XMX1, quad B XMX2, bias XMSU.

## Margins at the signal peaks

Each row takes the quiescent margin less the swing at full scale (0.11 V a side on the summing nodes, 0.10 V a side at the outputs and 12.5 mV a side at the input). Values are in mV. A negative one, in bold, means the device leaves saturation at its peak, and one under 30 mV, in italics, falls short of the margin aimed for. The input common mode may sit 30 mV either side of vcmi. A low one lowers the tails and a high one squeezes the input devices, so the tables are also written with --cm-offset-mv -30 and +30.

| Check | Margin | tt | tt-w | tt-b | sc-w | sc-b | fh-w | fh-b | fx-w | fx-b | sx-w | sx-b | sv-w | sv-b |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tail device | Vds - Vdsat | 45 | 45 | 45 | 40 | 41 | 46 | 46 | _27_ | _26_ | _20_ | _20_ | 59 | 60 |
| input device at the input peak | Vds - 12.5 mV - Vdsat | 95 | 95 | 96 | 95 | 96 | 90 | 90 | 69 | 69 | 68 | 69 | 117 | 117 |
| quad A switch at the negative peak | Vds - 0.11 V - Vdsat | 105 | 98 | 113 | 93 | 108 | 96 | 111 | 57 | 72 | 66 | 81 | 132 | 147 |
| quad B switch at the negative peak | Vds - 0.11 V - Vdsat | 105 | 98 | 113 | 93 | 108 | 96 | 111 | 57 | 72 | 66 | 81 | 132 | 147 |
| fixed load at the positive peak | Vsd - 0.11 V - Vsdsat | 143 | 143 | 143 | 133 | 133 | 146 | 146 | 107 | 107 | 107 | 107 | 173 | 172 |
| controlled load at the positive peak | Vsd - 0.11 V - Vsdsat | 145 | 145 | 144 | 133 | 133 | 153 | 153 | 115 | 115 | 113 | 113 | 170 | 170 |
| buffer follower at the positive peak | Vds - 0.1 V - Vdsat | 518 | 519 | 518 | 564 | 564 | 461 | 461 | 416 | 416 | 502 | 502 | 610 | 609 |
| buffer sink cascode at the negative peak | Vds - 0.1 V - Vdsat | 95 | 94 | 95 | _23_ | _24_ | 161 | 161 | 88 | 88 | _7_ | _7_ | 96 | 96 |

## Findings

- halfpair XMT (tail) ranges from 20 mV (sx-w) to 60 mV (sv-b). It is under 30 mV at fx-w, fx-b, sx-w, sx-b.
- buffer XMSPT and XMSNT (sinks) range from 19 mV (sc-w) to 25 mV (fh-w). They are under 30 mV in every case.
- bias XMR0 (reference mirror) ranges from 20 mV (fx-b) to 29 mV (sv-w). It is under 30 mV in every case.
- bias XMRD (reference level shift) ranges from 19 mV (fx-b) to 171 mV (sv-w). It is under 30 mV at fh-w, fh-b, fx-w, fx-b.
- bias XMP0 (load mirror master) ranges from 27 mV (sc-b) to 34 mV (fh-w). It is under 30 mV at tt, tt-w, tt-b, sc-w, sc-b, sx-w, sx-b.
- bias XMS (drain level) ranges from 18 mV (fx-b) to 22 mV (sv-b). It is under 30 mV in every case.
- bias XMW (vdrv buffer) ranges from 21 mV (fx-b) to 24 mV (sv-w). It is under 30 mV in every case.
- The tail device keeps under 30 mV at fx-w (27 mV), fx-b (26 mV), sx-w (20 mV), sx-b (20 mV).
- The buffer sink cascode at the negative peak keeps under 30 mV at sc-w (23 mV), sc-b (24 mV), sx-w (7 mV), sx-b (7 mV).
