Mean frequency of a dithered half step
* KLU, because the extracted fine array's coupling fills the matrix
.option klu
.include ../spice/dco.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50

* Two oscillators side by side, MSB = 8, LSB = 16: a reference at FINE 128, and one
* whose FINE and DITHER come from the logic, at FINE_IN 129 until 60 ns, then at
* FINE_IN 128, which gives the two tanks' own offset, and with FINE_FRAC 16 dithered
* from about 125 ns. Side by side, the slow drift after the kick and the
* integrator's frequency warping are common to both, where windows of one tank in
* sequence would see about 100 kHz of drift against a 25 kHz step.
ibias_reference ibias_reference 0 25u
ibias_dithered ibias_dithered 0 25u
xreference vdd 0 en ibias_reference outp_reference outn_reference vdd 0 0 0 vdd 0 0 0 0
+ vdd 0 0 0 0 0 0 0 0 div_reference dco
xdithered vdd 0 en ibias_dithered outp_dithered outn_dithered vdd 0 0 0 vdd 0 0 0 0
+ fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a dither_a div16 dco

* PA driver and counter input as loads, alike on both tanks, and the kicks
cpa_reference_p outp_reference 0 30f
cpa_reference_n outn_reference 0 30f
cpa_dithered_p outp_dithered 0 30f
cpa_dithered_n outn_dithered 0 30f
xload_reference div_reference 0 0 vdd vdd load_reference sky130_fd_sc_hd__buf_1
xload_dithered div16 0 0 vdd vdd load_dithered sky130_fd_sc_hd__buf_1
ikick_reference outn_reference outp_reference pulse(0 2m 0 20p 20p 100p 1)
ikick_dithered outn_dithered outp_dithered pulse(0 2m 0 20p 20p 100p 1)

* reference and reset through 50 ohm and 1 ns edges into standard cells, START held low
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 11.5n 25n)
rref ref_src ref_pin 50
xref_in ref_pin 0 0 vdd_logic vdd_logic ref_cell sky130_fd_sc_hd__buf_1
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
rrst rst_src rst_pin 50
xrst_in rst_pin 0 0 vdd_logic vdd_logic rst_cell sky130_fd_sc_hd__buf_1

* FINE_IN bit 0 falls at 60 ns, and DITHER_EN rises at 85 ns
vfine_in0 fine_in0_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vdither_en dither_en_src 0 pwl(0 0 85n 0 85.1n {vdd})

* analog to logic, threshold at mid supply
a_in [ref_cell rst_cell div16 vdd_logic 0 fine_in0_src dither_en_src]
+ [ref rst_n div16_d hi lo fine_in0 dither_en] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic: MASK_CYCLES = 4, FINE_IN = 128 or 129, FINE_FRAC = 16
a_logic [lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo
+ hi lo lo lo lo lo lo fine_in0 lo rst_n div16_d ref
+ dither_en hi lo lo lo lo]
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

.save v(outp_reference) v(outn_reference) v(outp_dithered) v(outn_dithered) v(dither_a)
.control
* XSPICE lowers trtol from 7 to 1 when A devices are present; xtrtol keeps 7.
* Steps of 20 ps let the two tanks' readings part by up to 10 kHz within a run,
* so the steps stay at 10 ps, where they agree within about 1 kHz.
set xtrtol=7
tran 10p 230n 0 10p
let reference = v(outp_reference) - v(outn_reference)
let dithered = v(outp_dithered) - v(outn_dithered)
let dither = v(dither_a)
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata dither.txt reference dithered dither
.endc
.end
