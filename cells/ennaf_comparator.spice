.subckt ennaf_comparator inp inn phi1 compare decision vdd vss

* strobe gating
xgate strobe_b phi1 compare vdd vss sg13g2_nand2_1
xstrobe strobe strobe_b vdd vss sg13g2_inv_2

* input pair
* pmos, because it matches in a third of the nmos gate area and its channel is barely formed
* at 0.6 V, so the gates draw little charge when the tail turns on. 8 um2 each for 1.1 mV
* offset sigma. The narrow tail keeps the pair near weak inversion, where its gain holds the
* latch and the pair's length mismatch to about 0.7 mV together.
xtail tail strobe_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xinput_p drain_a inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xinput_n drain_b mid tail vdd sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* kickback cancellation
* half-size channels on strobe_b, which empty as the strobe starts and offset part of the
* charge that the input channels draw before the latch decides
xcancel_p strobe_b inp strobe_b vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcancel_n strobe_b mid strobe_b vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* regenerative latch
* longer than minimum, so the latch adds little to the offset
xlatch_pa out_a out_b drain_a vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_pb out_b out_a drain_b vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_na out_a out_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_nb out_b out_a vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to ground
xreset_a out_a strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_b out_b strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_da drain_a strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_db drain_b strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vmid hold
* inp is ci3 with the mixer input, about 8.9 pF, and floats while the comparator strobes. mid gets
* the same 8.9 pF through 10 kohm (90 ns at tt), so both gates keep the same kick until the
* decision. A hold tied straight to the 50 ohm vmid source lost its kick in 0.4 ns and put the
* threshold 0.3 to 1.4 mV above vmid in circuit.
xfloat_mid inn mid vss rhigh w=1u l=7u
xhold_mid mid vss cap_cmim w=77u l=77u

* set-reset latch holds the result between strobes
xsense_a clear_b out_a vdd vss sg13g2_inv_1
xsense_b set_b out_b vdd vss sg13g2_inv_1
xhold held set_b held_b vdd vss sg13g2_nand2_1
xhold_b held_b clear_b held vdd vss sg13g2_nand2_1
xout decision held_b vdd vss sg13g2_inv_1

.ends
