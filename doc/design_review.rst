Design review
=============

The plan of the channel was reviewed before any design work, and again after the first
transistor-level cut was simulated. R22 and R23 came from the operating-point table of the
first cut. B1 to B7 came from a review of the built channel, once the drawn core met every
binding row, and B8 from a later reading of the benches against the Ports table. Each failing
case that held for the plan is kept below with the run that would show it again.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CMFB amplifier of 75 to 125 uS against the summing nodes' common-mode
       pole crosses at 17 to 43 MHz, for 21 to 56 degrees of margin.
     - blocks cmfb_stability
     - OTA degenerated to about 15 uS at 1 uA a side, Cc about 5 pF with a
       series zero, controlled part 10 % of the load
     - ``cmfb_loop`` at every corner (row cmfb_stability)
   * - R2
     - PMOS loads of 40/1 at 400 uA have 0.33 to 0.40 V of Vdsat and fall into
       triode at fast_hot.
     - blocks the channel rows
     - loads of 300/1 in 10 um fingers
     - operating-point table (``make op-table``)
   * - R3
     - A fixed input common mode and an iref-through-rppd vocm move apart over
       the corners, and the switch window closes.
     - blocks closing the corners
     - one replica column makes vcmi, vcas and vocm, every offset a ratio or a
       replica Vdsat
     - operating-point table at the corners and crossings, both resistor
       corners
   * - R4
     - The gain law without the follower's A_buf puts code 1 near -0.6 dB.
     - blocks channel_gain
     - R_eff sized with A_buf in G(N)
     - ``channel`` at tt (row channel_gain); ``model`` at every corner (row
       model_agreement), with A_buf from the buffer's block run
   * - R5
     - A and B mirrored about the array centre turn a 0.1 % a pitch gradient
       into 0.30 dB at code 1. Extraction carries no gradient.
     - silicon gain-step error
     - A and B interdigitated about one centroid, cells centre-out
     - drawn core with A1 B1 B2 A2 columns in every cell (layout/vga_core_centroids.csv);
       tests/test_gradient.py applies 0.1 % of Gm a cell pitch to those centroids
       (code 1 +0.004 dB drawn, -0.28 dB with A and B on opposite halves)
   * - R6
     - A start or reset switching eight quads at once dips the shared gate rail
       until both switches of a side are off.
     - degrades the start of every line
     - one cell a clock, drivers on a decoupled vdrv, make-before-break edges
     - ``channel`` with its reset and restart dwell; ``seq_rtl`` counts a
       failure for any clock that changes more than one therm bit (row
       sequencer_bench)
   * - R7
     - The noise budget left out PMOS flicker and 70 C.
     - degrades margin
     - larger loads, a 70 C column
     - ``noise`` at every corner, which lists its largest contributors
   * - R8
     - The wide-swing tail got 0.15 V, under 4kT/q for two devices at 0 C.
     - degrades gain and noise at slow_cold
     - replica tail at 2 Vdsat + 50 mV
     - operating-point table
   * - R9
     - A planted fault in a hierarchy-only cell does not reach the judged
       netlist once the core is extracted.
     - fault cannot be caught
     - the model fault is a wiring slip in vga_analog, which stays a schematic
     - tests/faults/therm_two_drivers.patch in vga_analog, a [[fault]] that
       fails model_agreement at every corner

After the first cut
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A supply ramp from 0 V with every node at 0 leaves the bias in its
       zero-current state, with both summing nodes at vdda.
     - blocks startup
     - start-up leg that draws nothing once the mirror runs
     - ``startup`` from 0 V, checking levels (row startup)
   * - R11
     - A-half gates on vcas and B-half gates on vdrv differ by the follower's
       offset, so off cells stop cancelling at ss, 1.14 V, 70 C.
     - blocks gain_step_error at a crossing
     - A-half on-gates on vdrv, which an amplifier sets from a replica switch
     - ``codes`` at every corner and at the crossings (``make crossings``)
   * - R12
     - A 20 uA common-mode step rang at 1.7 MHz with 28 % undershoot.
     - blocks cmfb_stability
     - series zero on Cc near 1 MHz, where the summing nodes' common-mode
       impedance falls; vbp was shown not to be the slow node
     - ``cmfb_loop`` at every corner (row cmfb_stability)
   * - R13
     - The channel transient with the sequencer as kit-cell SPICE stops with
       "timestep too small" and would take 30 minutes a corner.
     - blocks channel_gain, channel_codes and CI time
     - sequencer in d_cosim with kit buffers at its outputs; the gate-level
       ramp is a make target
     - ``channel`` at every corner
   * - R14
     - vcmi and the output common mode left their stated ranges at the corners.
     - datasheet wrong
     - ranges taken from the operating-point runs
     - operating-point table, port table in the README
   * - R15
     - At 70 C the tail and its cascode need 0.236 V, and an input 30 mV low
       leaves the cascode about 80 mV.
     - degrades margin and CM rejection
     - tail level from an rppd ladder (0.32 to 0.37 V), wide tail devices near
       weak inversion, vocm raised to 0.86 to 0.95 V
     - operating-point table at rest and with the input 30 mV low and high;
       ``codes`` at fast_hot with the input 30 mV low (``make crossings``)
   * - R16
     - A 15 uS OTA at 5 uA a side drops 0.3 V in its degeneration.
     - degrades margin
     - 1 uA a side, long input devices for the raised vocm
     - ``cmfb_loop``, operating-point table
   * - R17
     - Two inverters in a chain move x first, so max(s, x) dips below vdrv at a
       step.
     - cosmetic
     - s and x from separate paths with strong pull-ups and weak pull-downs,
       so the rising gate leads (the two-inverter chain dipped 733 mV)
     - ``channel`` prints drive_dip_mv (12 to 23 mV on the extracted core
       before the HD3 repair lowered vdrv, 51 to 97 mV after it in the CI run
       on b976bc0); ``steps`` gives the glitch at the output, about 1 mV
   * - R18
     - A startup bench that judges settling to the output's own final value
       passes a loop stuck at a rail or a bias that never starts.
     - blocks the meaning of startup
     - the bench checks vcmi, vocm, the summing-node common mode and a tail
       current against their operating values
     - ``startup``
   * - R19
     - At code 1 fourteen halves cancel, and small tails give a code-1 step
       error sigma near 0.10 dB.
     - degrades gain_step_error under mismatch
     - 400 um2 tails
     - ``codes`` with 30 mismatch samples at every corner, rows
       gain_step_error_mismatch and phase_spread_mismatch of the project's own
   * - R20
     - A walk to start_code that took as many clocks as the code moved made
       ramps after a reset and after a ramp step at different times.
     - degrades beamforming
     - the walk always takes eight clocks
     - ``seq_rtl`` compares the step times of ramps started from codes 0 and 8
       (row sequencer_bench)
   * - R21
     - vcmi was offered as a VCM pin but is an unbuffered replica node.
     - misleads users
     - vcmi is a gate-only reference, at most 2 pF and no DC load
     - 2 pF on vcmi in every bench, ``startup`` and ``cmfb_loop`` among them;
       the README states the load limit
   * - R22
     - The first operating-point table put the tail cascode in triode in every
       case and the switches out of saturation at 1.14 V, 70 C, while the PMOS
       loads kept 145 to 222 mV unused.
     - blocks closing the corners
     - wider stack devices near weak inversion, all levels from one vdda ladder
       with replica columns, headroom shared at 1.14 V and 70 C
     - operating-point table (``make op-table``), a positive margin for every
       stack device at its peak in every case, the smallest 6 mV for the
       buffer sink cascode at ss, 1.14 V, 70 C with the input 30 mV high
   * - R23
     - The reference follower and the vdrv amplifier are feedback loops inside
       vga_bias with no port to break them at.
     - blocks showing every loop stable
     - MIM at iref as the reference loop's dominant pole
     - ``bias_loops`` step responses at every corner (rows
       reference_loop_stability and vdrv_loop_stability, 5 % overshoot)

Review of the built channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - On a fresh clone ``make setup channel`` stopped because the channel
       target did not build the drawn core, and CI passed only because it
       built everything first.
     - blocks the README
     - every make target that simulates the channel depends on the netlists
       it reads (``NETLISTS`` in the Makefile), and a missing HOME becomes an
       empty folder under build
     - .ci/run runs ``make setup channel`` on the clean checkout before
       anything else is built, with HOME unset
   * - B2
     - The datasheet's mute depth was the nominal circuit's figure.
     - datasheet wrong
     - mute depth stated from 30 fixed-seed mismatch samples at each corner
       (worst sample and sigma of the dB figure)
     - ``codes`` with 30 mismatch samples at every corner, which prints
       mute_db in each sample (the runs of gain_step_error_mismatch)
   * - B3
     - A B half's offset current changes sign when it crosses, so the output
       offset steps at every code change, and the model's comment called
       every offset source a fixed current.
     - datasheet incomplete, comment wrong
     - output offset step sigma in the datasheet, and the model's comment
       says that the variance, not the offset, is the same at every code
     - ``offset`` prints offset_step_mv, the step into the top code, in the
       30 samples of input_offset at tt and input_offset_extremes at
       slow_cold and fast_hot
   * - B4
     - channel_codes read 1.2 to 2.3 % while AC at the static codes agreed
       within 0.001 dB, and its cause was not known.
     - degrades margin
     - cause found: the tone's own compression at code 8, which follows HD3,
       against little at code 1; settling, the offset step and the fit are
       far smaller
     - ``channel`` prints fit_floor_pct, the same fit on a linear record with
       the same dwells; ``steps`` at every corner prints settling, glitch and
       compression (row code_step_settling)
   * - B5
     - The merged netlist gave 43.2 fF of drain capacitance for an 80/1 in 8
       fingers, Magic's per-finger netlist 57.2 fF, and the datasheet did not
       say which matches the drawn diffusion.
     - datasheet unclear
     - the summed ad, as, pd and ps of a drawn device equal the kit's
       multi-finger formula, and the difference is the model card's gate
       fringe, which scales as 1/ng (failure log, datasheet)
     - ``tests/test_merge_fingers.py`` merges a generator device
       (``tests/cases/merge_fingers/generator_switch.spice``) and compares it
       with the kit formula
   * - B6
     - HD3 read 47.5 to 49.7 dB at the corners and about 45 dB at ss, 1.14 V,
       70 C against the stretch row's 55 dB.
     - misses a stretch row
     - split measured (the fixed PMOS loads near triode set it), three
       attempts recorded in the failure log, the third adopted: tail upper
       devices held on from vdda, tail tap 150 mV lower, vocm 100 mV lower
     - ``make hd3-split`` at tt and slow_cold; the hd3 row at the three
       corners in CI; ``make crossings`` prints hd3 at every crossing
   * - B7
     - The datasheet had no bandwidth and gave mismatch at tt only.
     - datasheet incomplete
     - -3 dB bandwidth from one AC sweep a code, mismatch rows drawn at the
       three corners
     - ``codes`` at every corner prints bandwidth_mhz at every code; rows
       gain_step_error_mismatch, phase_spread_mismatch,
       input_offset_extremes and gain_mismatch_extremes
   * - B8
     - Gain, phase and bandwidth were taken at the input pins, which leaves
       out the source's code-dependent loading, unstated in the documents.
     - datasheet unclear
     - datasheet, README and beamforming note name the pins
     - none: no bench takes the gain from the source

Four-channel slice plan
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each lattice output carries C_L to ground (select switch, coupling
       plate, gate, wire). At R = 20 kOhm, 20 fF shortens the steps and puts
       the rms phase error at 0.55 deg against 0.5, and no RC trim removes it.
     - blocks slice_phase_rms and slice_phase_worst
     - C_a and C_b found by simulating the whole rotator with its real
       lattice loads at typical, so each step is exact at 5 MHz; a small MIM
       on each a output equalises the a and b gains; R_a 15 kOhm, R_b 20 kOhm
     - slice_phase_rms and slice_phase_worst at tt (``slice_ac``); the C_L
       sweep of ``rotator_load`` at tt, recorded in doc/rotator.md (about
       0.016 deg rms a femtofarad)
   * - S2
     - One side of a section loads its driver with about R/4.9, not R, so
       followers lose 6 to 9 dB over the rotator and swing a large part of
       their bias.
     - blocks the 0.4 Vpp full scale and the slice's HD3
     - class AB flipped-follower drivers of about 27 Ohm against a 3 % limit
       of 93 to 112 Ohm, with 67 uA standing a side against a 32 uA peak, and
       an output stage with a gain of 1.3
     - rotator_hd3; slice_gain_rms, slice_gain_step_error and
       slice_phase_spread through the rotator (``slice_ac``); the channel's
       buffer drives the rotator in every slice bench
   * - S3
     - The lattices' own noise at the all-a states puts the slice near
       8.4 nV/rtHz against 8.0.
     - blocks slice_noise
     - budget taken at state 0 (every path a) through the real gain; R_a
       lower than R_b. Not met yet: the rotator adds 7.2 nV/rtHz referred to
       the VGA input against 4 (doc/failures.md)
     - slice_noise at state 0 with its largest contributors listed
       (``noise_post.py``); the miss stands in signoff/pending
   * - S4
     - The level ladder draws current whatever iref does and the rotator's
       bias is not tied to the channel's reference, so a disabled channel
       cannot reach 1 uA; the word needs 23 bits with the enable bits.
     - blocks the disabled-current row
     - each channel's reference and its rotator's bias come from one group of
       copies in vga_slice_bias; the word is 23 bits with four enable bits;
       the ladder switch and the pull-downs come with channel enable
     - slice_ctrl_bench checks all 23 bits; the disabled-current row comes
       with channel enable (signoff/pending)
   * - S5
     - While disabled the buffer output drifts, and each AC coupling passes the
       step on, adding 3 to 5 us to the wake-up.
     - blocks the wake-up row
     - every coupling's bias resistor is shorted while the rotator's en is
       low; the buffer hold comes with channel enable
     - the enable-to-settled bench comes with channel enable
       (signoff/pending)

Slice over the corners
----------------------

C1 to C10 came from running the slice's first cut at slow_cold and fast_hot with every trim code, in
mismatch and with its crosstalk bench under mismatch, and from one more reading of the plan and the
netlists. C7 and C8 belong to channel enable and stand in signoff/pending with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 3-bit trim (6.2 % a code, nominal code 3) left slow_cold wanting
       code 1 and slice_band_rms at 1.04 and 1.13 deg at the corners.
     - fails slice_band_rms at the corners
     - 4 bits of about 3.4 % with the nominal at code 8; 24-bit word; the
       search keeps the code with the smallest largest ratio of the three
       phase rows to their limits. The fast passives still want code 14, one
       code from the top (doc/failures.md, slice_trim_range in pending)
     - ``trim_search`` rows trim_distance, trim_phase_rms, trim_phase_worst
       and trim_band_rms at three corners; slice_ctrl_bench with 24 bits
   * - C2
     - rotator_hd3 read 42.0 dB at slow_cold in the states of the 90 degree
       section's b path.
     - fails rotator_hd3 at slow_cold
     - split by stage (``make rotator-split``): the 42 dB was the drivers'
       common-mode loop oscillating near 240 MHz, with the class AB bias
       short at slow_cold. Loops compensated, bias replicas corrected,
       pull-ups widened (rotator_hd3 attempts 1 and 2 in doc/failures.md)
     - rotator_hd3 and slice_hd3 at three corners; misses stand in
       signoff/pending with their figures
   * - C3
     - The rotator peaked 2.9 dB near 50 MHz at slow_cold, and no loop-gain
       run existed for the class AB drivers.
     - stability margin unknown
     - Miller capacitors of about 220 fF in the drivers and 390 fF in the
       output stage
     - ``driver_margin`` rows driver_margin_deg and output_margin_deg, and
       rotator_peaking over the 16 states, at three corners
   * - C4
     - slice_crosstalk read the solver's floor on the nominal slice.
     - the row could not fail
     - crosstalk taken from mismatch samples, in AC and in a transient with
       the aggressor at full scale and at twenty times full scale for 0.5 us
     - slice_crosstalk on 30 samples and slice_crosstalk_tran on 3 samples,
       at three corners
   * - C5
     - The plan took the drivers and couplings as 15 nV/rtHz at the
       rotator's output; the output stage and drivers measure about 27 and
       22.
     - fails slice_noise
     - arithmetic corrected in the plan; attempt 3 (the output stage's gain
       moved into the first driver) recorded in doc/failures.md and not
       kept, since HD3 fell to 45 to 49 dB
     - slice_noise at three corners with its contributors; the miss stands in
       signoff/pending
   * - C6
     - A code found by the search reached no other bench.
     - rows judged at a code the part never runs
     - a trim parameter on each corner of signoff/slice.limits.toml, read by
       every slice deck and sent in the transient's word
     - trim_distance at three corners
   * - C9
     - The channel's and the rotator's third harmonics can add in amplitude,
       so the two block rows met together could leave the slice under 55 dB.
     - a slice HD3 row would fail with both block rows met
     - slice_hd3, channel and rotator together, worst of states 0 to 7
     - slice_hd3 at three corners
   * - C10
     - rst_n clears the word as well as the gain code, so a reset used as a
       mute between lines disables every channel.
     - a user's reset costs a reload and a wake-up
     - the datasheet gives a line's mute as a start with start_code 0 and
       step_clocks 0, and rst_n as the power-on reset of both
     - slice_ctrl_bench cases "reset in a ramp after a load" and "mute after a load";
       datasheet, Four-channel slice controller
