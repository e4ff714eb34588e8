# Phase rotator

The rotator follows each channel of the slice and turns its 5 MHz output in 16 steps of 22.5 degrees. It is a 180 degree flip followed by three all-pass sections of 90, 45 and 22.5 degrees and an output stage into the 2 pF ADC load. Every figure below comes from the schematic at tt (1.2 V, 27 C) with the kit's models. Nothing was run at slow_cold, fast_hot or the crossings yet.

## Signal path

```
inp/inn --> [flip] --> [coupling] --> [driver] --> [90: a | b] --> [coupling] --> [driver] --> [45: a | b]
        --> [coupling] --> [driver] --> [22.5: a | b] --> [coupling] --> [output stage, x1.3] --> outp/outn (2 pF)
```

- The flip is an NMOS pass quad at the input common mode (0.45 V), straight or crossed, so it is exact at every frequency.
- Each section holds two first-order lattices, a and b, on one driver in every state. A lattice output is fed by R from its own side and by C from the other side, so it passes (1 - sRC)/(1 + sRC). A PMOS select pair passes a or b to the next coupling, so the driver's load does not depend on the state.
- The two lattices of a step t sit at wRC = tan(45 - t/4) and tan(45 + t/4), whose product is one, so the step has no first-order error in RC or in frequency.
- The lattices pass their driver's DC level through R, so every driver and the output stage is AC-coupled. The couplings' gates are biased from vref through 1.2 MOhm, and a switch shorts each resistor while en is low.
- The output stage is the driver's follower with a divider from its output to its source. Its gain of about 1.3 makes up for the couplings and the drivers, so the rotator ends near 0 dB.

State k = 8 ph3 + 4 ph2 + 2 ph1 + ph0 lags state 0 by 22.5 k degrees at 5 MHz. A section's bit selects its b path (the larger lag) when high. The nominal trim code is 8 (trim3..trim0 = 1000). The output common mode is 0.91 V at tt, 0.86 V at slow_cold and 0.97 V at fast_hot.

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| inp, inn | in | 0.45 V common mode at tt, 0.4 Vpp differential | the channel's buffer outputs, AC-coupled inside |
| outp, outn | out | 0.86 to 0.97 V common mode over the corners, 0.4 Vpp differential | into 2 pF a side |
| ph0, ph1, ph2, ph3 | in | 1.2 V logic | 22.5, 45, 90 and 180 degree sections, 1 = b path or crossed |
| trim0, trim1, trim2, trim3 | in | 1.2 V logic | capacitance trim of every lattice, nominal 8 |
| en | in | 1.2 V logic | 1 = enabled, 0 shorts the couplings' bias resistors |
| ibias | in | 10 uA into the pin | the rotator's only bias |
| vdda, vss | supply | 1.2 V, ground | |

The port order is `inp inn outp outn ph0 ph1 ph2 ph3 trim0 trim1 trim2 trim3 en ibias vdda vss`.

## Sizes

Lattice values at the nominal trim code. The a paths carry most of the noise and the b paths most of the capacitance, so the two use different R. The capacitors were found by simulation of the whole rotator, two per section, so that the step is exact at 5 MHz and equal at 4.5 and 5.5 MHz with the real output load.

| Section | R_a | C_a | R_b | C_b | extra load on a |
|---|---|---|---|---|---|
| 90 | 15 kOhm | 0.830 pF | 20 kOhm | 3.831 pF | 19 fF |
| 45 | 15 kOhm | 1.369 pF | 20 kOhm | 2.358 pF | 30 fF |
| 22.5 | 15 kOhm | 1.696 pF | 20 kOhm | 1.915 pF | 35 fF |

- The common output load (select junctions, the coupling, wire) costs each path gain in proportion to its R, so the b path loses more. A small MIM capacitor on each a output equalises the two, which took the gain spread from 0.10 dB rms to zero.
- Each cross capacitor is a fixed part of 0.728 and trim bits of 0.034, 0.068, 0.136 and 0.272 of its value at code 8, which is exact at tt. The codes run from 0.73 to 1.24 of that value in steps of 3.4 %. The bit switches are PMOS on the driver side, their widths following their capacitors. The trim search puts slow_cold at code 3 and fast_hot at code 14, one code from the top (doc/failures.md, Trim range one code short at the fast passives).
- The drivers are class AB flipped followers. The follower is a PMOS at 40 uA with its n-well on its source, and its drain drives the NMOS pull-down directly and the PMOS pull-up (96/0.5) through a floating pair. Two replica stacks in vga_rot_bias set the output devices to 60 and 20 uA at rest. A Miller capacitor of about 220 fF on the pull-up gate (about 390 fF in the output stage) holds the common-mode loop, which carries almost none of the lattices' load, at 66 degrees of margin or more at every corner (driver_margin).
- The driver's output impedance is 26 to 28 Ohm a side at 5 MHz, against the 3 % limit of 93 to 112 Ohm for these sections. The peak section currents at full scale are 27 to 32 uA, against 67 uA of standing current a side.
- The couplings are 1.18 pF with 1.2 MOhm of rppd (about 1.4 us). The resistors' body terminal is on the driver output, which follows the gate, so their distributed capacitance does not divide the signal.

The rotator holds 40.7 pF of MIM, counted from the schematics, against the budget of 22 to 45 pF.

## Results at tt

All figures are from the schematic with estimated wire loads, at the nominal trim code, from an ideal differential source at 0.45 V common mode into the rotator through kit inverters on its logic pins.

`signoff sim signoff/slice.toml rotator_ac --corner tt -j 1`

| Figure | Value | Goal |
|---|---|---|
| rotator_phase_rms_deg | 0.015 | 0.5 |
| rotator_phase_worst_deg | 0.023 | 1.0 |
| rotator_band_rms_deg (4.5 and 5.5 MHz both 0.364) | 0.364 | 1.0 |
| rotator_gain_db | -0.035 | within 1 dB of 0 |
| rotator_gain_rms_db | 0.0001 | 0.1 |
| rotator_peaking_db, 1 MHz to 2 GHz | 1.17, near 1.5 MHz | |

`signoff sim signoff/slice.toml rotator_hd3 --corner tt -j 1`

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| HD3 rejection, dB | 68.4 | 66.1 | 64.0 | 62.6 | 65.3 | 74.2 | 74.1 | 75.7 |

The worst state gives 62.6 dB against 60 dB at 0.397 Vpp out. The same run gives 0.718 mW from vdda with the 10 uA of ibias, against 0.8 mW.

`signoff sim signoff/slice.toml rotator_noise --corner tt -j 1`

The output noise at 5 MHz is 56.3 nV/rtHz in state 0 (all a paths), the worst state. Referred to the VGA input through the channel's gain of 7.8 at code 8, that is 7.2 nV/rtHz against the budget of 4 nV/rtHz, so the noise budget is not met. The largest contributors at the output are:

- the a lattices' rppd, 15.3, 14.8 and 14.8 nV/rtHz each (90, 22.5 and 45 degree sections),
- the output stage's sink, follower and floating-pair current source, 11.6, 10.4 and 10.2 nV/rtHz a side,
- the three drivers' followers, 9.6, 8.8 and 8.0 nV/rtHz a side.

The output stage's own devices count about twice as much as a driver's, through its gain and its divider. A cut with the sinks at higher overdrive and a smaller pair current gave 6.7 nV/rtHz, but HD3 fell to 55 dB and the class AB quiescent current rose until the rotator drew 1.05 mW, so it was not kept.

## Output load

`signoff sim signoff/slice.toml rotator_load --corner tt -j 1` adds one capacitor to ground on each of the twelve lattice outputs, on top of the load that the capacitors were sized with. That load does not track the lattice RC, so no trim code removes it.

| Extra load, fF | 0 | 5 | 10 | 20 | 50 |
|---|---|---|---|---|---|
| phase rms, deg | 0.015 | 0.091 | 0.172 | 0.332 | 0.810 |
| phase worst, deg | 0.023 | 0.151 | 0.282 | 0.542 | 1.320 |

About 0.016 degree rms a femtofarad, so the drawn rotator must hold the non-tracking part of each output's load within about 25 fF of the schematic's estimate to stay under 0.5 degree rms.

## Open items

- The corners and mismatch are judged in signoff/slice.toml, and the README gives their figures. rotator_hd3 reads 56.1 dB at slow_cold against 60 (two attempts in doc/failures.md). The figures in Results at tt above are from the first cut at the 3-bit trim and are kept as that cut's record.
- Noise is 7.2 nV/rtHz referred to the input against 4. The a lattices' resistors alone give 4.7 at 15 kOhm, and the drivers, the output stage and the couplings about 5.4. R_a was raised from 10 to 15 kOhm while the drivers were class A, to cut their peak current. With the class AB drivers 10 kOhm should be tried again, although it adds about 5 pF and the capacitance would then exceed 45 pF.
- The channel's buffer was not simulated into the rotator's input, and en was not exercised in a transient.
- Stability was checked by the peaking figure and by a transient with a 0.1 ns step. No loop-gain run exists yet.
