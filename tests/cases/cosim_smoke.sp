Co-simulation smoke test of the estimation logic

* Inputs
vhi hi 0 1.8
vlo lo 0 0
vref ref_a 0 pulse(0 1.8 6.25n 100p 100p 12.4n 25n)
vdiv div16_a 0 pulse(0 1.8 1.3n 100p 100p {1/300e6 - 100p} {1/150e6})
vrst rst_n_a 0 pwl(0 0 60n 0 60.1n 1.8)
vstart start_a 0 pwl(0 0 200n 0 200.1n 1.8 300n 1.8 300.1n 0)

* Bridge to the logic
a_in [lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo hi hi lo hi lo hi
+ start_a rst_n_a div16_a ref_a hi lo hi lo lo lo]
+ [mask_cycles15 mask_cycles14 mask_cycles13 mask_cycles12 mask_cycles11
+ mask_cycles10 mask_cycles9 mask_cycles8 mask_cycles7 mask_cycles6
+ mask_cycles5 mask_cycles4 mask_cycles3 mask_cycles2 mask_cycles1
+ mask_cycles0 fine_in7 fine_in6 fine_in5 fine_in4 fine_in3 fine_in2 fine_in1
+ fine_in0 start rst_n div16 ref dither_en frac4 frac3 frac2 frac1 frac0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* Logic, MASK_CYCLES = 4, FINE_IN = 0x35, dithered at FINE_FRAC = 8
a_logic [mask_cycles15 mask_cycles14 mask_cycles13 mask_cycles12
+ mask_cycles11 mask_cycles10 mask_cycles9 mask_cycles8 mask_cycles7
+ mask_cycles6 mask_cycles5 mask_cycles4 mask_cycles3 mask_cycles2
+ mask_cycles1 mask_cycles0 fine_in7 fine_in6 fine_in5 fine_in4 fine_in3
+ fine_in2 fine_in1 fine_in0 start rst_n div16 ref
+ dither_en frac4 frac3 frac2 frac1 frac0]
+ [dither cnt_mask overflow count16 count15 count14 count13 count12 count11
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1
+ count0 est_error gain_lock delta17 delta16 delta15 delta14 delta13 delta12
+ delta11 delta10 delta9 delta8 delta7 delta6 delta5 delta4 delta3 delta2
+ delta1 delta0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["build/cosim/dco_cosim.vvp"]

* Bridge back for printing
a_out [dither cnt_mask overflow count16 count15 count14 count13 count12
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 est_error gain_lock delta17 delta16 delta15 delta14 delta13
+ delta12 delta11 delta10 delta9 delta8 delta7 delta6 delta5 delta4 delta3
+ delta2 delta1 delta0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [dither_a cnt_mask_a overflow_a count16_a count15_a count14_a count13_a
+ count12_a count11_a count10_a count9_a count8_a count7_a count6_a count5_a
+ count4_a count3_a count2_a count1_a count0_a est_error_a gain_lock_a
+ delta17_a delta16_a delta15_a delta14_a delta13_a delta12_a delta11_a
+ delta10_a delta9_a delta8_a delta7_a delta6_a delta5_a delta4_a delta3_a
+ delta2_a delta1_a delta0_a fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a
+ fine1_a fine0_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
set width=160
tran 25n 1.1u 0 50p

* Assemble the words
let fine_word = (1*v(fine0_a) + 2*v(fine1_a) + 4*v(fine2_a) + 8*v(fine3_a) + 16*v(fine4_a) + 32*v(fine5_a) + 64*v(fine6_a) + 128*v(fine7_a)) / 1.8
let count_word = (1*v(count0_a) + 2*v(count1_a) + 4*v(count2_a) + 8*v(count3_a) + 16*v(count4_a) + 32*v(count5_a) + 64*v(count6_a) + 128*v(count7_a) + 256*v(count8_a) + 512*v(count9_a) + 1024*v(count10_a) + 2048*v(count11_a) + 4096*v(count12_a) + 8192*v(count13_a) + 16384*v(count14_a) + 32768*v(count15_a) + 65536*v(count16_a)) / 1.8
let delta_unsigned = (1*v(delta0_a) + 2*v(delta1_a) + 4*v(delta2_a) + 8*v(delta3_a) + 16*v(delta4_a) + 32*v(delta5_a) + 64*v(delta6_a) + 128*v(delta7_a) + 256*v(delta8_a) + 512*v(delta9_a) + 1024*v(delta10_a) + 2048*v(delta11_a) + 4096*v(delta12_a) + 8192*v(delta13_a) + 16384*v(delta14_a) + 32768*v(delta15_a) + 65536*v(delta16_a) + 131072*v(delta17_a)) / 1.8
let delta_word = delta_unsigned - 262144 * v(delta17_a) / 1.8
let mask_bit = v(cnt_mask_a) / 1.8
let lock_bit = v(gain_lock_a) / 1.8
let error_bit = v(est_error_a) / 1.8
let overflow_bit = v(overflow_a) / 1.8

* Average DITHER over 32 DIV16 periods, well after the reset's release
let dither_bit = v(dither_a) / 1.8
meas tran dither_mean avg dither_bit from=500n to={500n + 32/150e6}

* Print one line per REF cycle, 6.25 ns before its rising edge
linearize fine_word count_word delta_word mask_bit lock_bit error_bit overflow_bit
print time fine_word mask_bit count_word overflow_bit lock_bit error_bit delta_word
.endc

.end
