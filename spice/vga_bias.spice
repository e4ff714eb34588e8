* vga_bias
.subckt vga_bias iref vbn vbc vbp vcmi vocm vdrv vdda vss
* REFERENCE MIRROR
* one unit is 40/2 at 10 uA, the tail's density in the same 10 um fingers
XMR0C iref vbc nr0 vss sg13_lv_nmos w=40u l=1u ng=4
XMR0 nr0 vbn vss vss sg13_lv_nmos w=40u l=2u ng=4

* REFERENCE LEVEL SHIFT
* The wide units run near weak inversion, where their Vgs falls below two Vdsat when hot,
* so vbn cannot sit on the cascode's drain as in a plain wide-swing mirror. A follower
* drives vbn one Vgs below iref instead. iref gets the RC so that it, and not the tail
* gates on vbn, sets the dominant pole of that loop. Two units in the follower keep the
* pole on vbn above the loop's crossover. Three MIM squares (about 7 pF) hold the step
* overshoot near 1 % at fast_hot, where two left 9 %. A fourth slowed start-up past 5 us.
XMRF vdda iref vbn vss sg13_lv_nmos w=8u l=1u
XMRD vbn vbn vss vss sg13_lv_nmos w=80u l=2u ng=8
XRZ iref comp vss rppd w=1u l=30u
XCR1 comp vss cap_cmim w=40u l=40u
XCR2 comp vss cap_cmim w=40u l=40u
XCR3 comp vss cap_cmim w=40u l=40u

* CASCODE BIAS
* vbc less the Vgs of a tail cascode leaves the tail device about 17 mV above Vdsat
XMBP vbc vbp vdda vdda sg13_lv_pmos w=20u l=1u ng=2
XMBC vbc vbc vss vss sg13_lv_nmos w=3.4u l=1u

* LOAD MIRROR MASTER
* one unit into a PMOS diode that is 1/36 of a fixed load half
XMPD vbp vbp vdda vdda sg13_lv_pmos w=20u l=1u ng=2
XMP0C vbp vbc np0 vss sg13_lv_nmos w=40u l=1u ng=4
XMP0 np0 vbn vss vss sg13_lv_nmos w=40u l=2u ng=4

* START-UP
* With no current in the mirror, vbc sits at vss while iref lifts vbn, so this leg pulls
* vbp down into vbc until the cascodes conduct. Running, vbn is below vbc and the leg is off.
* It is 10/1 because vbp carries the gates of the wide loads, and a 1/1 leg took about 1.3 us
* to pull it down at slow_cold.
XMSU vbp vbn vbc vss sg13_lv_nmos w=10u l=1u

* LEVEL LADDER
* The taps are ratios of vdda. The tail tap sits just above the tail device's Vdsat at 1.14 V
* and 70 C. vocm takes enough of what is left to keep the buffer sinks saturated at the negative
* peak, and the rest goes to the PMOS loads, whose output conductance at the signal peak sets
* HD3. Colder or at a higher supply every device gains.
XRL1 vdda vocm vss rppd w=2u l=78.9u
XRL2 vocm drain_tap vss rppd w=2u l=80.9u
XRL3 drain_tap tail_tap vss rppd w=2u l=41.2u
XRL4 tail_tap vss vss rppd w=2u l=39u

* VCMI COLUMN
* Replica input device and degeneration at half a side's current, standing on the tail tap,
* so that an input at vcmi puts the real tails on the tap. The sink takes back what the
* column brings, so the tap carries no current. XMTAC is held on from vdda like the tails'
* upper devices.
XMAP vcmi vbp vdda vdda sg13_lv_pmos w=25u l=1u ng=2
XMA vcmi vcmi sa vss sg13_lv_nmos w=40u l=1u ng=4
XRSA1 sa source_mid vss rppd w=1u l=12u
XRSA2 source_mid tail_tap vss rppd w=1u l=12u
XMTAC tail_tap vdda nta vss sg13_lv_nmos w=50u l=1u ng=5
XMTA nta vbn vss vss sg13_lv_nmos w=50u l=2u ng=5

* DRAIN LEVEL
* drain tap plus a degeneration replica, so the input drain rises with the input source
XMBP2 drain_level vbp vdda vdda sg13_lv_pmos w=25u l=1u ng=2
XRB1 drain_level drain_mid vss rppd w=1u l=12u
XRB2 drain_mid drain_tap vss rppd w=1u l=12u
XMSC drain_tap vbc nsc vss sg13_lv_nmos w=50u l=1u ng=5
XMS nsc vbn vss vss sg13_lv_nmos w=50u l=2u ng=5

* VDRV BUFFER
* A replica switch at half a side's current follows vdrv, and the amplifier sets vdrv so
* that the replica's source sits on the drain level. Its inputs then stay near 0.6 V,
* clear of the supply. The long input pair keeps the offset from the unequal drain
* voltages to a few mV. The mirror stays short because with L=2 the loop gain left
* the operating point without convergence in one case.
XMSW vdda vdrv switch_source vss sg13_lv_nmos w=40u l=1u ng=4
XMWC switch_source vbc nwc vss sg13_lv_nmos w=50u l=1u ng=5
XMW nwc vbn vss vss sg13_lv_nmos w=50u l=2u ng=5
XMD1 nd1 drain_level nds vss sg13_lv_nmos w=20u l=4u ng=2
XMD2 vdrv switch_source nds vss sg13_lv_nmos w=20u l=4u ng=2
XMDT nds vbn vss vss sg13_lv_nmos w=40u l=2u ng=4
XMDP1 nd1 nd1 vdda vdda sg13_lv_pmos w=20u l=1u ng=2
XMDP2 vdrv nd1 vdda vdda sg13_lv_pmos w=20u l=1u ng=2

* VDRV DECOUPLING
* about 10 pF for a reset, which raises eight x gates together; the dip on vdrv has not been
* measured since the switches grew to 80/1
XCD1 vdrv vss cap_cmim w=40u l=40u
XCD2 vdrv vss cap_cmim w=40u l=40u
XCD3 vdrv vss cap_cmim w=40u l=40u
XCD4 vdrv vss cap_cmim w=40u l=40u
.ends vga_bias
