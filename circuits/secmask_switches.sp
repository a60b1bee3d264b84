.subckt secmask_switches OUTL OUTR INP INN READ EQ REF SIGN CLK EN IBIAS VDDA VSS

* gate logic
* minimum gates for static loads, the pmos at twice the nmos and doubled again when in series
* The hold gate and clock_bar run on mirrored spine pairs, each about 36 fF, so that they couple
* equally into both halves of the reference network. The clock inverter and the track gate are
* four times minimum to open the hold well ahead of the reservoir despite that load.
Xclock_invert_p clock_bar CLK VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xclock_invert_n clock_bar CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtrack_pa track clock_bar VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrack_pb track EN VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrack_na track clock_bar track_mid VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrack_nb track_mid EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

Xpass_pa pass_mid READ VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xpass_pb pass_bar EQ pass_mid VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xpass_na pass_bar READ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xpass_nb pass_bar EQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xpass_invert_p pass pass_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpass_invert_n pass pass_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xtie_pa tie_mid EQ VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtie_pb tie_bar REF tie_mid VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtie_na tie_bar EQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtie_nb tie_bar REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtie_invert_p tie tie_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtie_invert_n tie tie_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xsign_invert_p sign_bar SIGN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsign_invert_n sign_bar SIGN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xplus_pa plus_bar REF VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xplus_pb plus_bar SIGN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xplus_na plus_bar REF plus_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xplus_nb plus_mid SIGN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xplus_invert_p plus plus_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xplus_invert_n plus plus_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xminus_pa minus_bar REF VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xminus_pb minus_bar sign_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xminus_na minus_bar REF minus_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xminus_nb minus_mid sign_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xminus_invert_p minus minus_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xminus_invert_n minus minus_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input hold
* INP and INN touch nothing but these two switches. They open in every mode while EN is high
* and CLK is low, two gates after the falling edge and about 0.25 ns before the comparator's
* reservoir connects, so the input pair's kick stays on the inputs alike in every mode.
* Minimum nmos only, for the least charge injection and junction, because the inputs sit at
* 0.1 to 0.35 V where a pmos would not conduct.
Xhold_left track_left track INP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xhold_right track_right track INN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* read paths, also closed in equalize mode; minimum nmos, 10 kOhm against the array's megohm
Xread_left OUTL pass track_left VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xread_right OUTR pass track_right VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ties, minimum nmos
Xtie_outputs OUTL tie OUTR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtie_inputs track_left EQ track_right VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference sense, minimum nmos; the inputs are gates, so no reference current flows here
Xsense_plus_left track_left plus reference_high VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsense_plus_right track_right plus reference_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsense_minus_left track_left minus reference_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsense_minus_right track_right minus reference_high VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference resistor
* two equal halves with the midpoint on the tied array node, so each input sees the same
* 36 kOhm and the common mode is the tied node's. The midpoint is tied in equalize mode too,
* so the resistor already sits at the array level when reference mode starts.
* 69 um a half puts V_REF near 6.9 mV at tt. The read at c + k lands up to a step above V_REF,
* and wcs rppd at slow adds 10 %, so a longer resistor took the slow masking threshold past 9 mV.
Xreference_upper reference_high reference_mid VSS rppd w=0.5u l=69u
Xreference_lower reference_mid reference_low VSS rppd w=0.5u l=69u
Xmidpoint_left reference_mid tie OUTL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmidpoint_right reference_mid tie OUTR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference copies from IBIAS
* each copy is two strings of five units of the reference diode's size, 2/5 of a 250 nA unit,
* and units in series keep the ratio over corners better than a longer device would
Xsink_a1 sink_top IBIAS sink_a1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_a2 sink_a1 IBIAS sink_a2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_a3 sink_a2 IBIAS sink_a3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_a4 sink_a3 IBIAS sink_a4 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_a5 sink_a4 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_b1 sink_top IBIAS sink_b1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_b2 sink_b1 IBIAS sink_b2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_b3 sink_b2 IBIAS sink_b3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_b4 sink_b3 IBIAS sink_b4 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_b5 sink_b4 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_a1 feed_drain IBIAS feed_a1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_a2 feed_a1 IBIAS feed_a2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_a3 feed_a2 IBIAS feed_a3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_a4 feed_a3 IBIAS feed_a4 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_a5 feed_a4 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_b1 feed_drain IBIAS feed_b1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_b2 feed_b1 IBIAS feed_b2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_b3 feed_b2 IBIAS feed_b3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_b4 feed_b3 IBIAS feed_b4 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfeed_b5 feed_b4 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* current switches
* Each sits at the drain, so an idle copy has no floating node and the switches take no part in
* the ratio. The feed runs in equalize mode as well, because its pmos diode takes about a
* microsecond to settle from off. In equalize mode the source is steered to VSS and the sink
* draws from VDDA, so both copies are settled when reference mode starts. Switched on cold,
* the source's drain swing kicked its gate node and the sink's stack drew its channel charge
* through the lower half, and the first decision, 50 ns in, saw V_REF about 2 mV high. No
* current reaches the resistor or the array outside reference mode.
Xsink_enable reference_low REF sink_top VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsink_dump VDDA EQ sink_top VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xfeed_enable feed_top tie feed_drain VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsource_enable source_drain REF reference_high VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsource_dump source_drain ref_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xref_invert_p ref_bar REF VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xref_invert_n ref_bar REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pmos mirror, 1:1, two units of 1u/4u in series on each side for matching
Xdiode_1 diode_series feed_top VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdiode_2 feed_top feed_top diode_series VDDA sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsource_1 source_series feed_top VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsource_2 source_drain feed_top source_series VDDA sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends secmask_switches
