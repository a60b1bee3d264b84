.subckt secmask_comparator INP INN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CENTRE DEC VDDA VSS

* clock delay
* the switch block opens its input hold on the same falling edge, and the reservoir must
* connect only after the hold is open, so the clock reaches the phase logic through two
* long-channel stages (about 0.25 ns at tt)
Xclock_delay1_p clock_bar CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclock_delay1_n clock_bar CLK VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xclock_delay2_p clock_late clock_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclock_delay2_n clock_late clock_bar VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* phase logic, minimum gates with the pmos doubled per series device
Xenable_invert_p enable_bar EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xenable_invert_n enable_bar EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xevaluate_gate_pa evaluate_gate_mid clock_late VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xevaluate_gate_pb evaluate enable_bar evaluate_gate_mid VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xevaluate_gate_na evaluate clock_late VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xevaluate_gate_nb evaluate enable_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* doubled, it drives the reservoir switches and the fire delay
Xidle_invert_p idle evaluate VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xidle_invert_n idle evaluate VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fire delay, so that the floating pair has amplified before the latch starts
* long channels set the delay, the last stage is doubled to drive the latch tail and resets
Xdelay1_p delay1 evaluate VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdelay1_n delay1 evaluate VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xdelay2_p delay2 delay1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdelay2_n delay2 delay1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xdelay3_p fire_bar delay2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdelay3_n fire_bar delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reservoir
* the pair is cut from the reservoir during reset, so no current flows while its outputs are held at VSS
* 3u x 3u of mim (about 14 fF) holds the charge for one integration; the chargers are small because
* they have the whole reset phase, the connect switches are wide so they drop little of it
Xcharge_top reservoir_top evaluate VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcharge_bottom reservoir_bottom idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xreservoir reservoir_top reservoir_bottom cap_cmim w=3u l=3u
Xconnect_top reservoir_top idle fia_top VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xconnect_bottom reservoir_bottom evaluate fia_bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* floating inverter pair
* the pmos wells ride on fia_top, which floats below VDDA during evaluation
* 1u/0.2u keeps the input gate load near 5 fF a side, l above minimum for matching
Xfia_left_p fia_left INP fia_top fia_top sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfia_left_n fia_left INP fia_bottom VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfia_right_p fia_right INN fia_top fia_top sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfia_right_n fia_right INN fia_bottom VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output resets, minimum size is enough to hold the outputs at VSS
Xfia_reset_left fia_left idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xfia_reset_right fia_right idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* neutralisation
* The inputs are held open while the pair integrates, so the gate-drain overlaps feed the
* output swing back onto them and the trim step grew from about 1.0 to 1.6 mV. An nmos with
* source and drain on the opposite output cancels that feedback; it stays off because its gate
* never rises a threshold above the output. At 1.5u, with the dilution below, the step holds
* within 1.0 to 1.45 mV at tt; at 2u the steps at the ends of the trim grow again.
Xneutral_left fia_right INP fia_right VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xneutral_right fia_left INN fia_left VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* regenerative latch
* the tail and input pair are wide for a fast decision at slow, the cross pair is half their size
Xlatch_tail latch_tail fire_bar VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlatch_input_left integrate_left fia_left latch_tail VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlatch_input_right integrate_right fia_right latch_tail VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlatch_cross_p_left latch_left latch_right integrate_left VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlatch_cross_p_right latch_right latch_left integrate_right VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlatch_cross_n_left latch_left latch_right VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatch_cross_n_right latch_right latch_left VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* resets, minimum size because they have the whole reset phase
Xreset_integrate_left integrate_left fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xreset_integrate_right integrate_right fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xreset_latch_left latch_left fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xreset_latch_right latch_right fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* step dilution
* about 2.7 fF on each integrating node scales every trim unit down by a tenth, which centres
* the step between 1.0 and 1.45 mV from mid-code to the ends without changing the trim itself
Xdilute_left integrate_left VSS cap_cmim w=1.3u l=1.3u
Xdilute_right integrate_right VSS cap_cmim w=1.3u l=1.3u

* trim drivers
* Each driver is scaled with the units it drives (bit i at 2^i minimum inverters). The latch
* swing couples into the switch gates, and a minimum driver on the 32 units of bit 5 let its
* line bounce, which made the code 31 to 32 step about twice the others.
Xtrim_invert0_p trim_bar0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrim_invert0_n trim_bar0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtrim_buffer0_p trim_left0 trim_bar0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrim_buffer0_n trim_left0 trim_bar0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtrim_invert1_p trim_bar1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtrim_invert1_n trim_bar1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrim_buffer1_p trim_left1 trim_bar1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtrim_buffer1_n trim_left1 trim_bar1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtrim_invert2_p trim_bar2 TRIM2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrim_invert2_n trim_bar2 TRIM2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtrim_buffer2_p trim_left2 trim_bar2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrim_buffer2_n trim_left2 trim_bar2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtrim_invert3_p trim_bar3 TRIM3 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xtrim_invert3_n trim_bar3 TRIM3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrim_buffer3_p trim_left3 trim_bar3 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xtrim_buffer3_n trim_left3 trim_bar3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtrim_invert4_p trim_bar4 TRIM4 VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
Xtrim_invert4_n trim_bar4 TRIM4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xtrim_buffer4_p trim_left4 trim_bar4 VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
Xtrim_buffer4_n trim_left4 trim_bar4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xtrim_invert5_p trim_bar5 TRIM5 VDDA VDDA sg13_lv_pmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
Xtrim_invert5_n trim_bar5 TRIM5 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
Xtrim_buffer5_p trim_left5 trim_bar5 VDDA VDDA sg13_lv_pmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
Xtrim_buffer5_n trim_left5 trim_bar5 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
* the centring unit is one unit, so its driver is the size of bit 0
Xcentre_invert_p centre_bar CENTRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcentre_invert_n centre_bar CENTRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcentre_buffer_p centre_left centre_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcentre_buffer_n centre_left centre_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim array, code c puts c units on integrate_left and raises the threshold
Xtrim0_0 integrate_left integrate_right trim_left0 trim_bar0 VDDA VSS secmask_trim_unit
Xtrim1_0 integrate_left integrate_right trim_left1 trim_bar1 VDDA VSS secmask_trim_unit
Xtrim1_1 integrate_left integrate_right trim_left1 trim_bar1 VDDA VSS secmask_trim_unit
Xtrim2_0 integrate_left integrate_right trim_left2 trim_bar2 VDDA VSS secmask_trim_unit
Xtrim2_1 integrate_left integrate_right trim_left2 trim_bar2 VDDA VSS secmask_trim_unit
Xtrim2_2 integrate_left integrate_right trim_left2 trim_bar2 VDDA VSS secmask_trim_unit
Xtrim2_3 integrate_left integrate_right trim_left2 trim_bar2 VDDA VSS secmask_trim_unit
Xtrim3_0 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim3_1 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim3_2 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim3_3 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim3_4 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim3_5 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim3_6 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim3_7 integrate_left integrate_right trim_left3 trim_bar3 VDDA VSS secmask_trim_unit
Xtrim4_0 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_1 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_2 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_3 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_4 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_5 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_6 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_7 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_8 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_9 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_10 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_11 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_12 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_13 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_14 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim4_15 integrate_left integrate_right trim_left4 trim_bar4 VDDA VSS secmask_trim_unit
Xtrim5_0 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_1 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_2 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_3 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_4 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_5 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_6 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_7 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_8 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_9 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_10 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_11 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_12 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_13 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_14 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_15 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_16 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_17 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_18 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_19 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_20 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_21 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_22 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_23 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_24 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_25 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_26 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_27 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_28 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_29 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_30 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
Xtrim5_31 integrate_left integrate_right trim_left5 trim_bar5 VDDA VSS secmask_trim_unit
* the centring unit closes on the left only, and its right switch is held off to match the loading
Xcentre integrate_left integrate_right centre_left VSS VDDA VSS secmask_trim_unit

* output latch
* each latch node drives one inverter, because the gates of the hold latch would load the two nodes unequally once it holds a decision
* minimum gates throughout, the output inverter doubled for the controller's input and wire
Xset_invert_p set_bar latch_left VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xset_invert_n set_bar latch_left VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreset_invert_p reset_bar latch_right VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xreset_invert_n reset_bar latch_right VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xhold_set_pa hold set_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhold_set_pb hold hold_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhold_set_na hold set_bar hold_set_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhold_set_nb hold_set_mid hold_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhold_reset_pa hold_bar reset_bar VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhold_reset_pb hold_bar hold VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhold_reset_na hold_bar reset_bar hold_reset_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhold_reset_nb hold_reset_mid hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xoutput_p DEC hold_bar VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xoutput_n DEC hold_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends secmask_comparator

.subckt secmask_trim_unit LEFT RIGHT TO_LEFT TO_RIGHT VDDA VSS
* minimum devices, since the step is set by the unit's own capacitance: the pmos gate is the unit
* capacitor and each nmos closes it onto one latch node
Xto_left LEFT TO_LEFT unit VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xto_right RIGHT TO_RIGHT unit VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xload VDDA unit VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends secmask_trim_unit
