# Design failures

Each entry is a failure met in simulation, its cause and its fix. Entries whose fix is not in yet say so.

## Bias stays in its zero-current state

A supply ramp from 0 V with every node at 0 (transient with uic, tt) left vbc at 29 mV and vbn at 1.88 V, both summing nodes at vdda and 10 mA flowing from vdda after 8 us. vbc comes from a branch gated by vbp, and vbp from a branch gated by vbc, so the mirror has a stable state with no current. The operating-point benches never saw it, because ngspice's operating point finds the intended state.

Fix: an NMOS start-up leg from vbp to vbc, gated by vbn. It conducts only while the reference current lifts vbn above vbc and pulls vbp down until the cascodes conduct. Running, its Vgs is about -0.18 V and it carries 41 fA at tt and 3.3 pA at fast_hot. The startup bench ramps the supplies from 0 V with every node at 0 and checks vcmi, vcas, vocm, the summing-node common mode and a tail current, so a bias that never starts prints a settling time far beyond the run.

## Start-up slow after the leg was added

With the leg in, start-up took 4.47 us at slow_cold. The CMFB compensation capacitor returned wholly to vdda, so the supply ramp carried vctl to the rail, and the amplifier then slewed about 0.5 V at 2 uA into 5 pF before the series zero's slow tail. Half of the capacitor now returns to vss, so vctl rises to about half of vdda with the ramp, and the series resistor was halved. Worst start-up is 4.22 us at slow_cold with vctl held at vdda through the ramp (startup bench).

## Loop bench could not report a latched loop

With the CMFB amplifier's inputs exchanged, the operating point latches and the loop gain never reaches 0 dB, so the unity-gain measure failed and the run counted as a crash rather than a missed row. The cmfb_loop bench now prints a phase margin of -180 degrees when the loop gain stays below unity, and the planted fault is caught as a missed cmfb_stability row at every corner.

## Channel transient stops at a clock edge

With the sequencer as 127 kit cells in SPICE the channel transient stopped with "timestep too small" at node clk at 3.05 us (tt and slow_cold, an edge with no code change) and at node iref at 0.55 us (fast_hot). The same deck cut to 3.4 us passed the edge under method=trap and failed under gear, also with maxord=2 or rshunt. A whole 10.6 us run would have taken about 30 minutes a corner.

## CMFB rang on a common-mode step

A 20 uA common-mode step into each summing node at tt gave a 117 mV kick, 28 % undershoot and ringing at 1.7 MHz, about 40 degrees of margin. Fix: a series rppd zero on Cc, now about 31 kOhm for a zero near 1 MHz, where the summing nodes' common-mode impedance starts to fall (11.8 kOhm at DC, about 1.8 kOhm from 5 to 30 MHz at tt with the loop broken). Holding vbp removes only the part of that fall above about 4 MHz, so vbp is not the slow node. The same step now gives a 74 mV kick and 0.4 % undershoot with no ringing, and cmfb_loop shows 95.7 degrees at tt, 98.9 at slow_cold and 89.6 at fast_hot.

## Off cells stopped cancelling at a crossing

The A-half on-gates sat on vcas and the B-half on-gates on vdrv, which is vcas through a 5T follower with about 10 mV of offset at tt and more at ss, 1.14 V, 70 C. There the mute depth fell to -44.7 dB and the code-1 step error reached 0.345 dB, because a gate offset between A and B enters A - B.

## Tail cascode below 4kT/q

The tail minus its cascode source (tail to tc) was 78 to 84 mV at every corner and crossing, under 4kT/q at 70 C, and the input common mode may sit 30 mV lower still.

## vcmi and the outputs outside their stated ranges

vcmi reached 0.578 V at ff, 1.14 V, 70 C, against a stated 0.64 V minimum, and the output common mode reached 0.46 V at fast_hot against 0.4 V. The ranges had been estimated, not taken from operating-point runs.

## Driver broke before it made

The first driver was two inverters in a chain (therm to x, x to s), each with a strong pull-up and a weak pull-down. When a cell turned on, x fell in about 0.3 ns, and s could only start to rise once x was below about vdrv - |Vtp|, so max(s, x) fell to about 0.14 V, 733 mV below vdrv at tt, and both switches of a side were nearly off for about 1 ns. The channel bench's drive_dip_mv showed it. s and x now come from therm by separate paths (one inverter for x, two for s), each with a strong pull-up and a weak 0.3/1 pull-down, so the rising gate leads by several nanoseconds. The dip is now 14 mV at tt, 16 mV at slow_cold and 10 mV at fast_hot (channel bench).

## d_cosim sequencer stuck at code 0

With the adc_bridge thresholds at 0.4 and 0.6 of vdd, each clock edge passed through the unknown state, and the kit's flop model turned that 0 to X clock edge into X outputs, so the code stayed at 0 and the post script found no dwells. Both thresholds are now at vdd/2.

## Gate-level ramp stops at a clock edge

The whole ramp with the sequencer as kit-cell SPICE (make channel-gate) stopped under trap with "timestep too small" at 2.95 us at node rst_n, and at 2.65 us at node iref once the drawn core was in the channel configuration. Gear had stopped at 3.05 us at node clk. Every stop came at a rising clock edge, and the two under trap lay 0.38 and 0.46 ns into it, while the clock inverters of the 19 flops switch. The stimulus held no fault there: rst_n, start and the start code were steady, the clock had its 1 ns edges through 100 Ohm, no two breakpoints were close, and every net of the netlist has exactly one driver.

The difference from the channel bench was the time-step control. ngspice lowers trtol from 7 to 1 by itself whenever a circuit holds an XSPICE device, so the bench with the sequencer in d_cosim has always run at trtol=1. The swapped deck has no such device and ran at 7, with about 40 % fewer time points. We tried three settings, each cut to 3.5 us at tt:

- trap at trtol=7, as before: stopped at 2.65 us at node iref after 6 minutes.
- trap at trtol=1: ran through in 11 minutes.
- gear at trtol=1, the channel bench's own options: ran through in 13 minutes.

The target now keeps the channel bench's options and adds trtol=1. The whole ramp at tt ran through in 35 minutes with gain_error_db = 0.1430 and vector_error_pct = 1.4771, against 0.143 and 1.4769 with the sequencer in d_cosim, as the note "Channel ramp with the gate-level sequencer at tt" records. A whole run under trap at trtol=1 also ran through, but the post script rejected its record, because two time points just after the clock edges at 10.30 and 10.35 us printed with the same time at nine digits. The channel bench therefore writes its record at full double precision.

## Stack out of saturation at every corner

The first operating-point table (make op-table, 13 cases of corner, crossing and rppd corner) showed the tail cascode 47 to 103 mV inside triode in every case (gm/gds of 2.9 at tt), the tail device 6 to 24 mV clear, the cascode switches out of saturation at rest at ff, 1.14 V, 70 C with wcs rppd, and the vcmi replica tail 63 to 200 mV in triode by design. The PSP vdss of the 40/2 tail and 40/1 cascode at 50 uA was 0.14 to 0.16 V each, while the plan allowed about 4kT/q each. vocm came from a 0.6 vdda divider while the switch gates followed iref through one rppd, so the two moved apart with the rppd corner, and the PMOS loads kept 145 to 222 mV of unused headroom.

Fix: the stack devices were widened to run near weak inversion (input 80/1, tail 200/2 and cascode 200/1, switches 80/1, fixed loads 720/1), and one rppd ladder from vdda sets the tail level, the input drain level and vocm as ratios of vdda, chosen so the devices share the headroom evenly at 1.14 V and 70 C. Replica columns at the real densities stand on the taps: vcmi is a replica input device and degeneration on the tail tap, and an amplifier sets vdrv so that a replica switch's source sits on the drain level. Every stack device now keeps Vds - vdss of at least 13 mV at its signal peak in every case, with the input common mode anywhere within 30 mV of vcmi (doc/operating_point.md and its two input common-mode variants). The budget at ss, 1.14 V, 70 C, wcs leaves about 72 mV for margins after the vdss of five devices, the degeneration drop, the input window and both swings, so the plan's 50 mV a device does not fit there.

## Reference mirror could not saturate

With the mirror units widened for weak inversion, the unit's Vgs at ff, 70 C fell to about 0.16 V, below the two Vdsat of the reference stack, so the reference cascode could not saturate with vbn on its drain. A follower now drives vbn one Vgs below the reference drain, with an RC at iref as the loop's dominant pole. Two MIM squares there left 9 % overshoot on a 5 % reference step at fast_hot (about 60 degrees), and three bring it near 1 % (bias_loops bench).

## Mirror finger widths must match

The first resize had the tails in 10 um fingers and the reference in 8 um, and the tails drew 56 uA instead of 50. Every mirror unit and replica now uses 10 um fingers.

## vdrv follower in triode at 1.14 V

The 5T follower from vcas near 1.0 V put its input device 93 mV into triode at ss, 1.14 V, 70 C, and its offset of up to 16 mV moved the input drain. It was replaced by an amplifier that servos a replica switch's source onto the drain level, with inputs near 0.6 V.

## Operating point did not converge

With an L=2 mirror in the vdrv amplifier, gmin and source stepping failed at tt with bcs rppd, so that mirror is 20/1. Later, at ss, 1.26 V, 0 C with wcs rppd and the input 30 mV low, gmin and source stepping failed again and ngspice fell back to a transient operating point, which the operating-point table refuses. A 1 TOhm shunt on every node (rshunt) lets Newton converge directly in that generator.

## Buffer sinks drew too much

Uncascoded, with the output common mode near 0.5 V, the sinks drew 129 uA against a reference at about 0.15 V, through drain-induced barrier lowering. They are cascoded on vbc and draw 100 uA.

## CMFB amplifier in triode

Raising vocm to 0.86 to 0.95 V put the CMFB input device 116 mV into triode with 2/2 inputs and a 1/2 mirror. Inputs of 1/4 and a 10/1 mirror keep it saturated.

## Top-code gain dropped with the wider loads

The wider PMOS loads, close to their edge, have about twice the output conductance (66 uS against 34 uS), and the top-code gain fell by 0.64 dB. The load resistor halves were lengthened to 31.3 um for 18.06 dB at tt. The gain now moves about 7.5 mdB per mV of summing-node common mode, which raised the gain_match sigma from 0.017 to 0.034 dB at tt.

## Start-up slow once the loads were widened

After the stack was mended, the startup bench gave 4.70 us at slow_cold against 5 us, with vdrv and the summing-node common mode swinging between rails for about 2 us before settling. Node waveforms of that run showed the cause at the start of the chain. The 1/1 start-up leg had to pull vbp down against the gates of the 720/1 loads, so vbc stayed under 0.2 V until 2 us, the reference current had nowhere to go and drove iref up to 2 V, and the mirror then turned on all at once. The leg is now 10/1 and is still off in every operating-point case. Start-up takes 3.38 us at tt, 3.28 us at slow_cold and 3.73 us at fast_hot (startup bench, worst of its three cases).

## Power bench stopped at the first clock edges

After the start-up leg was widened, the power bench (whole channel with the sequencer as kit-cell SPICE) stopped under gear with "timestep too small" at node iref at 0.50 us in the CI run at tt. The deck now sets method=trap, as the gate-level ramp does, and gives 1.380 mW at tt. The cause at iref was not traced further.

## Extracted core found no operating point

The codes bench on the first extraction of the core failed dynamic gmin, true gmin and source stepping, and its transient operating point had not finished after 30 minutes. In that extraction each rppd body was a net of its own, tied to ground only through 1e15 Ohm, below ngspice's default pivot floor of 1e-13 S, and pivtol=1e-17 was set to get past it. Once the resistor dummies were drawn as bare poly and the bodies extracted onto vss, that option was no longer needed, and it made slow_cold worse, so it is gone. With Magic's netlist as it is (one device a finger, 1,496 in all) the operating point at slow_cold still fails gmin and source stepping at code 0 and at some other codes, and ngspice falls back to a transient operating point of 60 to 120 s each. Options that did not help at code 0: itl1, rshunt, gminsteps, srcsteps, gmin, abstol, vntol, reltol, gminfactor, nodesets on the bias nodes, and a kit diode clamping iref.

The causes were found later by bisecting the netlist. Gmin stepping puts its conductance on every node, the inner gate node of each PSP instance included, so a gate net carries one gmin for each device on it. In Magic's netlist vbc has 320 cascode fingers against 16 devices in the schematic, and it is held by one 3.4/1 diode at about 10 uA. Near gmin = 1e-7 the fingers draw about as much as that branch supplies, so the cascode bias stays half off and snaps on at 3e-8 to 1e-7, where the stepping stalled. 300 gate-only devices added to vbc of the schematic made 8 of 9 codes fail in the same way, while the same load on vbn changed nothing. Source stepping failed because of the bench's reference source: 10 uA into 10 MOhm has 100 V of compliance, so with the mirror off iref rose to 3.9 V at 40 % of the supply and fell back near half supply, where ngspice stopped at 51.7 %. That source also put NaN at iref into the first Newton steps. A source that gives out within 0.1 V of vdda, as an on-chip PMOS mirror would, let source stepping converge at all nine codes on Magic's netlist (481 s at slow_cold, against 1,369 s). It was not adopted, because the merged netlist (next entry) has 16 devices on vbc again and converges at every code and corner by ordinary gmin stepping in about 2.5 s a code. In the first CI run with the core configuration on Magic's netlist, the codes bench at slow_cold was still running after 18 minutes of CPU, so both configurations now simulate the merged netlist.

## Channel transient slow on the extracted core

With Magic's netlist of the core in the channel configuration, the channel transient at tt was still running after 9 minutes of CPU (about 1.5 minutes on the schematic), and the codes bench took about 90 s a run, which the 30 mismatch samples at three corners multiply. The cost was the device count, one PSP instance a finger. `layout/merge_fingers.py` writes the fingers back as the multi-finger devices that the generator drew (130 devices), with summed widths, junction areas and perimeters, and the channel configuration simulates that netlist (`make core-extracted`). Every capacitor that Magic extracted is kept. Note that the kit's PSP does not treat the two forms alike. An 8-finger switch shows 37.4 fF at its drain with ng=8 and 51.4 fF as eight single fingers with the same summed geometry, and with ng=1 at the summed width it shows 51.4 fF but a different drain current. The cause is given under "Merged and per-finger netlists differ at the drain". The merged core gives 18.05 dB and -17.8 degrees at code 8 at tt, against 17.95 dB and -20.5 degrees for Magic's per-finger netlist, and both meet every step and phase row.

## Core layout Metal1 spacing

Magic's DRC found 24 Metal1 spacing errors (M1.b) at one corner of the tap comb, where the horizontal tap contact strip stopped 0.05 um short of the first vertical strip. The strip now meets the vertical strips, and both Magic's and the kit's DRC find no error.

## Summing lines heavier than estimated

The extracted sp and sn carried about 518 fF each and 63 fF between them, against the 150 fF estimate, because the two lines were adjacent and all 64 drain straps cross both. The coupling counts twice in the differential load. A vss line now runs between sn and sp on Metal4, and the extraction gives 301 fF from each line to vss, 51 fF to vdrv and 20 fF between them, 528 fF in all. The rest of the difference from the estimate is the drain straps, which cross both lines and the switch gate lines. The channel configuration now simulates the extracted core, so these loads are in every row that names it.

## Start-up bench lost its tail probe on the extracted core

The first CI run with the drawn core in the channel configuration failed startup at every corner with "RHS ... invalid". The bench read the tail current from the nets of cell 0, half A (xc0.xha.s1, s2 and tail), and the extracted core is flat, keeping only the net names of half B (xc0_xhb_s1 and so on). The startup and op benches now probe half B of cell 0, which carries the same tail current, and startup reads 49.7 to 50.3 uA at the three corners.

## Merged and per-finger netlists differ at the drain

An 80/1 switch of 8 fingers with its drain at 0.9 V at tt gave 57.2 fF of drain capacitance at 5 MHz as Magic's 8 single fingers, and 43.2 fF as one ng=8 device with their summed areas and perimeters, which is also what the kit's own multi-finger formula gives. The drawn device has four inner drain regions of 10 um by 0.38 um, so 15.2 um2 of drain area and 83.04 um of perimeter. Magic splits each shared region between its two fingers, and its per-finger values add up to exactly these figures, as the merged netlist and the kit's formula do (tests/test_merge_fingers.py checks the merge against the formula for this device). Both forms therefore carry the drawn diffusion, and PSP's junction capacitance is the same in both (13.6 fF in a run at Vgs 0.35 V). The difference is the gate-to-drain outer fringe. The kit's model card sets cfrw = 2e-16/ng, so an ng=8 device carries one eighth of the fringe per um of width that a single finger carries. At that bias the overlap and fringe term cgdol read 24.0 fF for the ng=8 device and 8 x 4.7 fF for the single fingers, the 14 fF between the forms. The merged netlist is the device that the kit's card describes for the generator's layout, and it is what the configurations simulate. The per-finger form would count the fringe of every finger in full.

## make channel did not build the drawn core

On a fresh clone `make setup channel` stopped after 19 s with "schematic of vga_core: there is no file build/layout/vga_core.spice". The channel target and the other simulating targets did not depend on the core's build, and CI passed only because it ran `make build` first. Every simulating target now depends on the netlists it reads (NETLISTS in the Makefile), and CI runs the README's main command on the clean checkout before anything else is built.

## Magic stopped with HOME unset

Run from make with HOME unset, Magic 8.3 stopped with a segmentation fault right after "Switching to BOX tool", and signoff's DRC and extraction with it. With HOME set to an empty folder it runs. The Makefile now sets HOME to build/home when it is empty, so every target that calls Magic or signoff runs with HOME unset.

## HD3 short of the stretch row

The hd3 stretch row read 48.7 dB at tt, 47.5 at slow_cold and 49.7 at fast_hot against 55 (CI run on commit ee64f22), and about 45 dB at ss, 1.14 V, 70 C. The split decks in benches/hd3_split (`make hd3-split`) separate it, each with the same single-bin DFT over ten periods.

- The whole channel at tt gave 48.5 dB at the summing nodes at 0.446 Vpp and 48.7 dB at the outputs at 0.392 Vpp, so the buffer adds nothing.
- The half-pairs and quads of the core, driven into a linear load (1 H to vocm on each summing node and 7 kOhm between them), gave 80.8 dB at 0.50 Vpp, so the transconductors are not the limit.
- The load with the buffer, driven by ideal currents, gave about 49 dB at the same swing. With the fixed PMOS loads replaced by ideal sources it gave 62.5 dB.

The fixed loads (720/1) sat 42 mV from the triode edge at the positive signal peak at tt (Vsd 0.297 V at rest and 0.111 V of swing a side), and their output conductance moving with Vsd set HD3. Junction capacitance was not it (ad = as = 0 changed nothing). A longer load (1440/2) gained 0.7 dB and wider loads (2, 3 and 4 times) 0.8 to 2.2 dB. Moving vocm 50 mV lower in the load deck gave 54.4 dB and 100 mV lower 59.0 dB.

Attempt 1 moved vocm lower by resharing the ladder in the whole channel on the schematic core. 60 mV lower gave 52.7 dB at tt and 50.2 at slow_cold, 80 mV lower 49.4 and 45.1, and 100 mV lower 43.5 and 38.7, because the quad switches and the input devices then left saturation at the peak. fast_hot, the crossings, noise and power were not run, and it was not adopted.

Attempt 2 halved the degeneration (rs l = 6 um), shortened the load resistor to 21 um and moved the ladder taps (XRL 66.9, 70.9, 33.2 and 69 um). It gave 53.0 dB at tt and 51.9 at slow_cold with the gain normalized to full scale, and the gain moved away from 18 dB. fast_hot, the crossings, noise and power were not run, and it was not adopted.

Attempt 3 holds the tails' upper devices on from vdda, so they run as series switches with a few mV of drop, and lowers the tail tap by 150 mV (XRL1 88.9 um, XRL4 39 um). The tail device keeps 43 to 84 mV over Vdsat where it had 16 to 19 mV, and the 0.15 V that the cascode took goes up the stack. The load resistor halves went from 31.3 to 28 um to bring the top-code gain back to 18.07 dB at tt, and the core was not redrawn, because only its vbc pin is tied differently. With every tap 150 mV lower, the CI configuration (commit 5d0be92) gave 59.9 to 63.2 dB at the three corners, and channel_codes fell from 1.2 to 1.8 % to 0.19 to 0.37 %. But the output common mode fell to 0.32 V at slow_cold, and the buffer sink cascodes left saturation at the negative peak at slow_cold (-17 mV) and at ss, 1.14 V, 70 C (-33 mV). The start-up bench's windows for vcmi, vdrv and vocm no longer held, and the power bench stopped with "timestep too small" at vcmi at tt.

In the version adopted, vocm is 50 mV higher again (XRL1 78.9 um, XRL2 80.9 um), so it sits 100 mV below where it was before the attempt. In `signoff sim` runs of the hd3 bench on the channel configuration, HD3 reads 59.0 dB at tt, 57.3 at slow_cold and 60.8 at fast_hot, 57.1 at ff, 1.14 V, 70 C and 58.2 at ss, 1.14 V, 70 C. The operating-point table gives the smallest margins at the peaks as 57 mV for the quad switches (13 mV before), 107 mV for the PMOS loads (13 mV before) and 7 mV for the buffer sink cascode at ss, 1.14 V, 70 C (87 mV before). The split decks on the adopted version (`make hd3-split`) give 78 dB at tt and 81.5 dB at slow_cold for the transconductors into a linear load, 63.2 and 59.9 dB for the load with the buffer, and 59.0 and 57.3 dB for the whole channel, so the load still sets HD3. vcmi moves from 0.60 to 0.78 V down to 0.44 to 0.61 V over the corners and crossings, and the output common mode from 0.44 to 0.64 V down to 0.36 to 0.55 V. In the CI run on commit b976bc0, with the load and buffer drawn as well, HD3 reads 58.8 dB at tt, 57.2 at slow_cold and 60.6 at fast_hot, input noise 6.64 to 6.78 nV/rtHz (6.58 to 6.73 before), power 1.420 mW (1.380 before), and every binding row holds at the three corners and in mismatch. `make crossings` on the same circuits gives 56.9 to 60.7 dB at the crossings.

## Buffer pairs saw different neighbours

The first drawn buffer ran outp beside vbc and outn beside vss, and ns_p beside vbn and ns_n beside the cascode drains. The extraction gave each pair's totals within 6 %, but with 19.6 fF between nsp and nsn and 1.3 fF from outp to nsn against 0.01 fF from outn to nsp. Each pair now lies between vss guard tracks with one more between its own two tracks. That leaves 0.71 fF between nsp and nsn, 0.04 and 0.01 fF across the sides, and totals within 0.3 %, for 4.8 % more area (`make buffer-extracted`).

## Rotator lost 2.2 dB

The first rotator, with plain PMOS followers as drivers and output stage, had a gain of -2.2 dB at tt. Each coupling lost 0.16 to 0.34 dB to the follower's gate capacitance, each driver 0.2 dB to its own output conductance and to its load, and each section 0.1 dB. The output stage now has a gain of about 1.3, set by an rppd divider from its output to its source, and the rotator reads -0.035 dB (rotator_ac at tt).

## Unequal a and b paths lost unequal gain

With R_b twice R_a (10 and 20 kOhm at the time), the common load on a section's output (select junctions, coupling, wire) cost each b path 0.09 to 0.14 dB more than its a path, for 0.10 dB rms over the states. A MIM capacitor of 19 to 35 fF on each a output now gives the a path the same share, and the gain spread reads 0.0001 dB rms. The capacitors were sized again with it.

## Flipped follower distorted into the lattices

A class A flipped follower driving the 22.5 degree section from an ideal gate source gave HD3 near 53 dB. With ideal current sources in place of its sink it gave 65.5 dB. The sink, at 0.25 V of overdrive, sat near triode while its drain swung 67 mV with the load current. Sinks at low overdrive gave 60.6 dB, and the remaining share was the pull-down's current swing. The drivers are now class AB, with the follower's drain driving the pull-down directly and the pull-up through a floating pair, and the rotator reads 62.6 dB in its worst state (rotator_hd3 at tt).

## Driver rang under a fine time step

The class AB driver's first cut showed only 2.7 dB of peaking near 290 MHz in AC, and HD3 from a transient with the default step looked plausible. With the step capped at 0.1 ns both sides of every driver rang together near 380 MHz. A 38 fF Miller capacitor from the pull-up gate to the output removed the ringing and the peaking. The output stage into 2 pF peaked by 9 dB with the same capacitor and needed 185 fF. The HD3 bench now caps the step at 0.25 ns, and the AC bench prints the rotator's largest gain from 1 MHz to 2 GHz.

## HD3 read the couplings' settling

A single-bin DFT with a rectangular window over 2 us after 0.6 us gave 62 dB in a state where the same window after 7 us gave 72 dB and a Hann window gave 74 dB after 0.4 us and after 7 us alike. The couplings settle with about 1.4 us from the start of the sine, and the rectangular window read that tail as distortion. Several early driver comparisons inside the rotator carried this error, and the decisions were checked again on decks with an ideal gate source. The HD3 bench now uses a Hann window over five periods.

## Rotator noise over its budget

Not fixed. The rotator gives 7.2 nV/rtHz referred to the VGA input at code 8 in state 0, against 4 nV/rtHz (rotator_noise at tt). The a lattices' resistors at 15 kOhm give 4.7 on their own, and the drivers, the output stage and the couplings about 5.4.

## Slice bias copies 32 % high

The first slice drew 10.9 mW at tt against 9.0 (slice_power). Its input mirror was a 40/2 pair of the channel's reference unit, which runs in weak inversion at 10 uA (Vgs 0.22 V). The copy's drain sat 0.46 V above the diode's, and drain-induced barrier lowering gave 13.2 uA for 10 uA, so every channel and rotator ran 32 % high. A 4/8 pair in moderate inversion gives 10.25 uA, and the slice's static analog current fell from 9.10 to 7.28 mA.

## Slice transient over five minutes

The slice transient first took 577 s of CPU at tt for 8.4 us. About 1,600 MOS devices are evaluated at every time point, Sparse 1.3 was slow on the four channels' matrix, and XSPICE's d_cosim lowers trtol to 1. KLU cut the first microsecond from 190 s to 38 s. reltol=1e-3 and trtol=7 (set through xtrtol) brought the whole run to about 355 s with the same phase error (0.165 degrees) and power. Dwells of 650 ns with 200 ns of settling would have saved another 15 %, but the phase error rose to 0.87 degrees, and its cause was not looked into. The run stays over five minutes. The rotator's 153 MOS devices, most of them trim and select switches, are the next place to look.

Later runs found where the time goes and why short dwells failed. With `rusage all` over the first 2 us, device evaluation took 74 of 85 s, and the run made 1,700 time points a microsecond with the clock running and 1,030 with it stopped: `tran 1n` caps the step at 1 ns, 200 points a period of 5 MHz. A cap of 2.5 ns took the whole run at tt from 366 s to 248 s, with the phase error 0.152 against 0.149 degree and the same power (scratch copy with the 24-bit word, trim code 3). Short dwells fail because every code step leaves a differential tail at the rotator output that the four AC couplings stretch: the DC fitted in 200 ns windows reads about +5 mV in the window holding the step and -1 to -2 mV in the next two. At 600 ns dwells with 100 ns of settling and a 40 MHz clock, the worst dwell read 1.30 degrees, so the deck keeps 800 ns dwells with 300 ns of settling. The 40 MHz clock also cost time (376 s for 6 us), because every clock edge is a breakpoint.

## Rotator drivers oscillated at slow_cold

rotator_hd3 read 42.6 dB at slow_cold (trim code 1) in state 7 and 47 to 48 dB in states 4 and 5, while states 0 to 3 gave 57 to 60 dB. The supply current in states 4 to 7 was 23 to 35 uA higher than in states 0 to 3, and the waveforms carried a tone near 240 MHz, mostly common mode, with 39 mV peak to peak on vref. The loop bench (driver_margin, each follower's drain broken by a probe in the whole rotator) gave the drivers' common-mode loop 3 to 5 degrees of margin in state 0 and -10 to -18 degrees in state 7 at slow_cold, 23 to 29 degrees at tt, and the differential loop 38 to 48 degrees at slow_cold. The common mode carries almost none of the lattices' load, so its loop crosses over near 250 MHz where the internal nodes have turned the phase. The output stage had 41 degrees near 50 MHz at slow_cold, which is where the rotator peaked 2.9 dB. A capacitor from each driver output to vss (0.5 and 1 pF) and a resistor in series with the Miller capacitor (2 and 5 kOhm) both left the common-mode margin under 56 degrees.

The class AB bias was short at slow_cold as well. The vbpa stack (two PMOS at 4/0.5 over an NMOS sink) left vbpa at 63 mV, the sink in triode at 5.8 uA, and every pull-down at 7.7 uA against 20 uA. The pull-up and PMOS pair replicas now run at half and a quarter of their old density (8/0.5 and 16/0.5), with the drivers' pull-ups at 48/0.5 and pair devices at 8/0.5 to match. vbpa sits at 0.15 V at slow_cold and the pull-downs rest at 12.5 uA there (20.8 at tt, 29 at fast_hot). The Miller capacitors went from 38 to about 220 fF in the drivers and from 185 to about 390 fF in the output stage. On the schematic of commit 2aabe75, with the trim at codes 3, 1 and 5, `signoff sim` gives:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| driver_margin_deg (common mode sets it) | 72.5 | 72.9 | 67.1 |
| output_margin_deg | 70.7 | 66.8 | 72.2 |
| rotator_peaking_db, worst of 16 states | 0.55 | 0.68 | 0.42 |
| rotator_hd3, worst state, dB | 60.6 | 54.4 | 63.2 |
| rotator power, mW | 0.746 | 0.628 | 0.871 |
| driver output impedance, Ohm | 33 to 36 | 35 to 39 | 33 to 36 |

The phase rows did not move (rotator_ac at tt gives 0.009 degree rms and 0.36 degree band rms). Power at tt rose from 0.718 to 0.746 mW, because the pull-downs now rest at their design current. rotator_noise gives 55.9 nV/rtHz at the output at tt (56.3 before), and slice_noise gives 9.79, 9.70 and 10.35 nV/rtHz at tt, slow_cold and fast_hot. rotator_hd3 still misses 60 dB at slow_cold, see below.

## Rotator HD3 split at slow_cold

`make rotator-split` drives each stage from an ideal source into its real load: the flip from an ideal input into its coupling and driver, each driver from an ideal gate into its section and the next coupling and driver, each section from an ideal driver at the real driver's level, and the output stage from an ideal gate into 2 pF. Every probe uses the rotator bench's DFT at the same swing. On the compensated drivers of commit 2aabe75 (trim code 1 at slow_cold, 3 at tt):

| Probe | slow_cold, a / b path | tt, a / b path |
|---|---|---|
| flip output | 68.8 | 86.1 |
| flip, coupling and driver 1's gate | 66.7 | 78.9 |
| driver 1, 2, 3 at their outputs | 64.4, 62.6, 61.9 | 69.2, 67.1, 66.3 |
| 90 degree section and select pair, ideal drive | 68.8 / 84.1 | 76.9 / 101.9 |
| 22.5 degree section and select pair, ideal drive | 71.3 / 75.6 | 81.6 / 87.8 |
| output stage into 2 pF | 67.6 | 71.7 |

The 42 dB of the first cut was the oscillation, not a stage's distortion. What remains comes from every stage at once, and the drivers are the largest share. Before the repair the same split gave 70.7, 69.3 and 68.5 dB for the drivers at slow_cold and 70.1 dB for the output stage. The Miller capacitors alone give 67.3, 65.5 and 64.6 dB (output stage 65.5), because they lower the loop gain at 5 MHz and the follower's current then moves more with the lattices' current. The bias densities alone give 66.6, 65.2 and 64.5 dB, and so does the pair replica at a quarter density alone (66.1 dB for driver 1, pull-downs at 10 uA), so more standing current in the pull-downs did not buy linearity here. A cross-coupled Miller capacitor (about 170 fF to its own output and 60 fF to the other) raised the common-mode margin to 72 to 78 degrees but left rotator_hd3 at 54.4 to 54.8 dB at slow_cold. The flip's NMOS pass devices at 0.45 V with 1.14 V on their gates have little overdrive at slow_cold, and the select and trim PMOS at the driver level (0.74 V) little more. Raising the drivers' level by 0.1 V (XRT 116 um) gave 68.6 dB in state 0 at slow_cold, but 53 dB in states 2 and 3 and 54 dB at tt, because the pull-ups then ran out of headroom, and it was not kept. A flip four times wider gained about 1 dB and was not kept either.

## slice_noise attempt 3

The output stage's gain moved to the first driver: XD1 became an output-stage cell (gain 1.3, its coupling's resistor body on the follower's source) and XOUT a driver cell (unity) into 2 pF, with the same devices and currents, so power does not change. Everything after the first driver is then referred to the input 1.3 times lower, and the output follower's devices no longer see a divider. Figures on the schematic of commit 2aabe75 with this wiring in vga_rotator, trim codes 3, 1 and 5. slice_noise and rotator_ac are `signoff sim` runs, and the rotator's noise, HD3 and loop figures come from the same decks in state 0 (noise) and states 0 to 3 (HD3) run by hand.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| slice_noise, nV/rtHz (9.79, 9.70, 10.35 before) | 8.78 | 8.70 | 9.24 |
| rotator output noise, state 0, nV/rtHz (55.9, 53.9, 60.1 before) | 44.4 | 42.5 | 48.0 |
| rotator_hd3, worst of the states run, dB (60.6, 54.4 before) | 49.1 | 45.4 | not run |
| unity output stage loop margin, deg | 55.3 | 50.5 | not run |

At tt the largest shares at the output are the gain driver (21.5 nV/rtHz, both sides), the three a lattices (16.4 to 16.9 each), the output follower (14.8) and drivers 2 and 3 (13.6 and 12.5), against 27.8 for the output stage and 21.2 to 21.9 for the lattices before. rotator_ac at tt gives 0.026 degree rms, 0.385 degree band rms and 0.60 dB of peaking. The larger swing after the first driver costs about 9 dB of HD3, and the unity output stage into 2 pF needs more compensation, so the change was not kept. slice_noise stays in signoff/pending at 9.79 nV/rtHz.


## rotator_hd3 attempt 1

The pull-ups of the drivers and the output stage went from 48/0.5 to 96/0.5 with their replica (XMPT) from 8/0.5 to 16/0.5, so they rest at the same 60 uA at half the density. The drivers' followers went from 32/0.3 to 8/0.3 and their Miller capacitors from about 220 to about 100 fF, because the smaller follower gave the common-mode loop 85 degrees of margin at slow_cold with the larger capacitor. Figures on the schematic of commit 6078c27 with these changes, trim codes 3, 1 and 5, all from `signoff sim` runs:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| rotator_hd3, worst state, dB (60.6, 54.4, 63.2 before) | 60.3 | 56.3 | 60.3 |
| driver_margin_deg | 66.1 | 66.5 | 62.3 |
| output_margin_deg | 74.3 | 70.7 | 75.9 |
| rotator_peaking_db | 0.50 | 0.63 | 0.37 |
| rotator power, mW | 0.761 | 0.642 | 0.890 |
| slice_noise, nV/rtHz (9.79, 9.70, 10.35 before) | 10.60 | 10.45 | 11.25 |

HD3 rose 1.9 dB at slow_cold but fell 2.9 dB at fast_hot, the small followers added 0.8 nV/rtHz to slice_noise, and rotator_ac at tt gave 0.144 degree rms (0.009 before), because the followers' gate capacitance sets the couplings' division. It was not kept.

## rotator_hd3 attempt 2

The followers and Miller capacitors stay as in commit 6078c27, and the pull-ups keep the half density of attempt 1 (96/0.5 over a 16/0.5 replica). The coupling reference resistor went from 155 to 136.5 um (about 35 kOhm), so every driver output sits about 50 mV higher, near vdda - 0.37 V. Screening runs of the whole rotator at slow_cold had shown the level to matter: 0.1 V higher gave 67.3 dB in state 0 (56.3 before), but the output stage's own HD3 into 2 pF fell from 67.6 to 62.9 dB as its pull-up ran short of headroom, and states 2 and 3 stayed near 55 dB. Figures on the schematic of the commit that holds this entry, trim codes 3, 1 and 5, all from `signoff sim` runs:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| rotator_hd3, worst state, dB (60.6, 54.4, 63.2 before) | 61.1 | 56.2 | 63.1 |
| driver_margin_deg | 73.7 | 76.9 | 67.2 |
| output_margin_deg | 73.3 | 69.7 | 75.0 |
| rotator_peaking_db | 0.51 | 0.63 | 0.38 |
| rotator power, mW | 0.761 | 0.642 | 0.889 |
| slice_noise, nV/rtHz (9.79, 9.70, 10.35 before) | 9.74 | 9.63 | 10.30 |

rotator_ac at tt gives 0.011 degree rms, 0.022 degree worst and 0.351 degree band rms, so the phase rows did not move. The worst states at slow_cold are 1 to 3 (56.2 to 56.8 dB), where the 45 degree section takes its b path or the 22.5 degree section its b path with the 45 degree a path. Power at tt rose by 15 uW, which adds about 60 uW to the slice. This version is kept, and rotator_hd3 still misses 60 dB at slow_cold by 3.8 dB.

Screening runs at slow_cold that were not kept: a Miller capacitor of 50 to 220 fF with 10 or 20 kOhm in series left the common-mode margin at 11 to 28 degrees near 280 MHz while the differential loop kept 55 to 69 degrees, so the common mode needs the capacitor at high frequency. A follower of 64/0.3 lost 1.6 dB and one of 16/0.3 gained 0.6 dB. Pull-ups at 24/0.25 gained 0.5 dB and cost 9 degrees of common-mode margin.

## Trim range one code short at the fast passives

The 4-bit trim (about 3.4 % of the lattice capacitance a code, nominal code 8) was sized from the review's estimate that slow_cold and fast_hot would want codes 3 to 4 and 11 to 12. The trim search (`signoff sim signoff/slice.toml trim_search`, schematic, commit of the 4-bit trim) found code 8 at tt, code 3 at slow_cold and code 14 at fast_hot, and at the crossings code 3 with the passives slow (ff, 1.14 V, 70 C) and code 14 with them fast (ss at 1.14 V and 70 C, ss at 1.26 V and 0 C). The passives' corner sets the code almost alone, and the fast passives need about 22 % more capacitance against 16 % less for the slow ones, so the range is lopsided about the nominal. At code 14 only one code is left at the top, against the two that the plan asks for. The phase rows still hold there (0.27 degree rms, 0.47 worst, 0.24 band at fast_hot). A step near 4 % with the nominal at code 7 (0.72 to 1.32 of the capacitance) would put the extremes near codes 3 and 12. That change is not made yet, and the row slice_trim_range in signoff/pending holds it.

## Slice HD3 under 55 dB

slice_hd3 (channel 0 and its rotator together, 0.4 Vpp differential out, worst of states 0 to 7) read 54.6 dB at tt, 52.5 dB at slow_cold and 56.5 dB at fast_hot in the CI run on b4840e5, against 55. The channel alone gives 57.2 dB at slow_cold and the rotator alone 56.1 dB there. The two third harmonics reach the output with different phases in each state, because the a and b paths turn 15 MHz by other amounts than three times their 5 MHz lag, and in the worst state they add nearly in amplitude. The fix is the rotator's own linearity, near 64 dB at tt and 68 dB at slow_cold, which rotator_hd3 attempts 1 and 2 did not reach. The row stands in signoff/pending.

## One mismatch sample over slice_phase_rms at slow_cold

slice_match_phase_rms judges every one of 30 mismatch samples at the corner's shared trim code. At slow_cold, sample 11 read 0.529 degree rms against 0.5 (CI run on b4840e5), while the nominal circuit reads 0.287 there. At 3.4 % a code, slow_cold's best code still leaves 0.29 degree rms, and mismatch adds up to about 0.24 degree rms on top. A finer step near slow_cold, or a trim for each channel, would take the nominal residual down. The trim on each sample alone is not what the part does, because the four channels share one code. The row stands in signoff/pending.
