Mean frequency of a dithered half step
* KLU, because the extracted fine array's coupling fills the matrix
.option klu
.include ../spice/dco.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50

* Three oscillators side by side, MSB = 8, LSB = 16: FINE 128, FINE 129, and FINE 128
* with FINE_FRAC 16 dithered by the logic. Side by side, the slow drift after the
* kick and the integrator's frequency warping are common to all three, where three
* windows in sequence would see about 100 kHz of drift each against a 35 kHz step.
ibias_low ibias_low 0 25u
ibias_high ibias_high 0 25u
ibias_half ibias_half 0 25u
xlow vdd 0 en ibias_low outp_low outn_low vdd 0 0 0 vdd 0 0 0 0
+ vdd 0 0 0 0 0 0 0 0 div_low dco
xhigh vdd 0 en ibias_high outp_high outn_high vdd 0 0 0 vdd 0 0 0 0
+ vdd 0 0 0 0 0 0 vdd 0 div_high dco
xhalf vdd 0 en ibias_half outp_half outn_half vdd 0 0 0 vdd 0 0 0 0
+ fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a dither_a div16 dco

* PA driver and counter input as loads, and the kicks
cpa_low_p outp_low 0 30f
cpa_low_n outn_low 0 30f
cpa_high_p outp_high 0 30f
cpa_high_n outn_high 0 30f
cpa_half_p outp_half 0 30f
cpa_half_n outn_half 0 30f
xload_low div_low 0 0 vdd vdd load_low sky130_fd_sc_hd__buf_1
xload_high div_high 0 0 vdd vdd load_high sky130_fd_sc_hd__buf_1
ikick_low outn_low outp_low pulse(0 2m 0 20p 20p 100p 1)
ikick_high outn_high outp_high pulse(0 2m 0 20p 20p 100p 1)
ikick_half outn_half outp_half pulse(0 2m 0 20p 20p 100p 1)

* reference and reset through 50 ohm and 1 ns edges into standard cells, START held low
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 11.5n 25n)
rref ref_src ref_pin 50
xref_in ref_pin 0 0 vdd_logic vdd_logic ref_cell sky130_fd_sc_hd__buf_1
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
rrst rst_src rst_pin 50
xrst_in rst_pin 0 0 vdd_logic vdd_logic rst_cell sky130_fd_sc_hd__buf_1

* analog to logic, threshold at mid supply
a_in [ref_cell rst_cell div16 vdd_logic 0] [ref rst_n div16_d hi lo] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic: MASK_CYCLES = 4, FINE_IN = 128, DITHER_EN high, FINE_FRAC = 16
a_logic [lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo
+ hi lo lo lo lo lo lo lo lo rst_n div16_d ref
+ hi hi lo lo lo lo]
+ [d_dither d_cnt_mask d_overflow d_count16 d_count15 d_count14 d_count13 d_count12 d_count11
+ d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0 d_est_error d_gain_lock d_delta17 d_delta16 d_delta15 d_delta14 d_delta13 d_delta12
+ d_delta11 d_delta10 d_delta9 d_delta8 d_delta7 d_delta6 d_delta5 d_delta4 d_delta3 d_delta2
+ d_delta1 d_delta0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dco_cosim.vvp"] delay=1p

* logic to analog: FINE and DITHER drive the IP's boundary cells
a_fine [d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dither]
+ [fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a dither_a] bridge_fine
.model bridge_fine dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.save v(outp_low) v(outn_low) v(outp_high) v(outn_high) v(outp_half) v(outn_half) v(dither_a)
.control
* XSPICE lowers trtol from 7 to 1 when A devices are present; xtrtol keeps 7.
* The three tanks share every time step, so the frequency warping of steps of
* up to 20 ps is common to them and drops out of the comparison. The dither runs
* from about 85 ns, three REF cycles after the reset's release, so the post
* reads 95 to 195 ns.
set xtrtol=7
tran 20p 200n 0 20p
let low = v(outp_low) - v(outn_low)
let high = v(outp_high) - v(outn_high)
let half = v(outp_half) - v(outn_half)
let dither = v(dither_a)
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata dither.txt low high half dither
.endc
.end
