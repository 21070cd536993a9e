* Whole circuit with its logic

.include ../spice/dco.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
ibias ibias 0 25u
ven en_src 0 {vdd}
ren en_src en 50

* oscillator at FINE_IN = 128, MSB = 8, LSB = 16, PA driver load
xdco vdd 0 en ibias outp outn vdd 0 0 0 vdd 0 0 0 0
+ fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a dither_a div16 dco
cpa_p outp 0 30f
cpa_n outn 0 30f
ikick outn outp pulse(0 2m 0 20p 20p 100p 1)

* reference, reset and start through 50 ohm and 1 ns edges into standard cells
* RST_N pulses low, because the logic takes a reset only on a falling edge. The
* first REF edge follows the release at 2.5 ns, and START rises between the third
* and fourth edges, the earliest that the two synchronisers take as an edge, so
* FINE is forced from 127.5 ns and the first mask runs from 227.5 to 327.5 ns.
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 11.5n 25n)
rref ref_src ref_pin 50
xref_in ref_pin 0 0 vdd_logic vdd_logic ref_cell sky130_fd_sc_hd__buf_1
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
rrst rst_src rst_pin 50
xrst_in rst_pin 0 0 vdd_logic vdd_logic rst_cell sky130_fd_sc_hd__buf_1
vstart start_src 0 pwl(0 0 64.5n 0 65.5n {vdd})
rstart start_src start_pin 50
xstart_in start_pin 0 0 vdd_logic vdd_logic start_cell sky130_fd_sc_hd__buf_1

* analog to logic, threshold at mid supply
a_in [ref_cell rst_cell start_cell div16 vdd_logic 0] [ref rst_n start div16_d hi lo] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic: MASK_CYCLES = 4, FINE_IN = 128, dither off
a_logic [lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo
+ hi lo lo lo lo lo lo lo start rst_n div16_d ref
+ lo lo lo lo lo lo]
+ [d_dither d_cnt_mask d_overflow d_count16 d_count15 d_count14 d_count13 d_count12 d_count11
+ d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0 d_est_error d_gain_lock d_delta17 d_delta16 d_delta15 d_delta14 d_delta13 d_delta12
+ d_delta11 d_delta10 d_delta9 d_delta8 d_delta7 d_delta6 d_delta5 d_delta4 d_delta3 d_delta2
+ d_delta1 d_delta0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] logic_model
* Give the logic no transport delay of its own, so that its outputs change at the REF edge as in silicon.
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dco_cosim.vvp"] delay=1p

* logic to analog: the FINE word drives the IP's boundary cells
a_fine [d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dither]
+ [fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a dither_a] bridge_fine
.model bridge_fine dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* logic to analog for measurement only, an unknown level reading 0
a_watch [d_cnt_mask d_overflow d_count16 d_count15 d_count14 d_count13 d_count12 d_count11
+ d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0 d_est_error d_gain_lock d_delta17 d_delta16 d_delta15 d_delta14 d_delta13 d_delta12
+ d_delta11 d_delta10 d_delta9 d_delta8 d_delta7 d_delta6 d_delta5 d_delta4 d_delta3 d_delta2
+ d_delta1 d_delta0]
+ [mask_a overflow_a count16_a count15_a count14_a count13_a count12_a count11_a
+ count10_a count9_a count8_a count7_a count6_a count5_a count4_a count3_a
+ count2_a count1_a count0_a est_error_a gain_lock_a delta17_a delta16_a
+ delta15_a delta14_a delta13_a delta12_a delta11_a delta10_a delta9_a
+ delta8_a delta7_a delta6_a delta5_a delta4_a delta3_a delta2_a delta1_a
+ delta0_a] bridge_watch
.model bridge_watch dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p
