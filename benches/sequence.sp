Estimation sequence over two 100 ns masks
* KLU, because the extracted fine array's coupling fills the matrix
.option klu
.include whole_circuit.spice

.save v(vdd) v(outp) v(outn) v(div16) v(mask_a) v(gain_lock_a) v(est_error_a)
.save v(count0_a) v(count1_a) v(count2_a) v(count3_a) v(count4_a) v(count5_a) v(count6_a) v(count7_a) v(count8_a) v(count9_a) v(count10_a) v(count11_a) v(count12_a) v(count13_a) v(count14_a) v(count15_a) v(count16_a)
.save v(delta0_a) v(delta1_a) v(delta2_a) v(delta3_a) v(delta4_a) v(delta5_a) v(delta6_a) v(delta7_a) v(delta8_a) v(delta9_a) v(delta10_a) v(delta11_a) v(delta12_a) v(delta13_a) v(delta14_a) v(delta15_a) v(delta16_a) v(delta17_a)
.control
* XSPICE lowers trtol from 7 to 1 for the whole circuit when A devices are
* present; xtrtol keeps ngspice's default of 7, which halves the timepoints.
* Steps of up to 20 ps make the simulated tank run about 0.6 % slow at 2.3 GHz
* (trapezoidal frequency warping). Every count is judged against the tank
* frequency measured in this same run; the fine range, a difference of two
* frequencies, reads about 2 % low, against limits of 2.55 to 15.3 MHz.
set xtrtol=7
tran 10p 725n 0 20p

* waveforms for the counts, the fine range and the flags
let tank = v(outp) - v(outn)
let div16 = v(div16)
let mask = v(mask_a)
let gain_lock = v(gain_lock_a)
let est_error = v(est_error_a)
let count0 = v(count0_a)
let count1 = v(count1_a)
let count2 = v(count2_a)
let count3 = v(count3_a)
let count4 = v(count4_a)
let count5 = v(count5_a)
let count6 = v(count6_a)
let count7 = v(count7_a)
let count8 = v(count8_a)
let count9 = v(count9_a)
let count10 = v(count10_a)
let count11 = v(count11_a)
let count12 = v(count12_a)
let count13 = v(count13_a)
let count14 = v(count14_a)
let count15 = v(count15_a)
let count16 = v(count16_a)
let delta0 = v(delta0_a)
let delta1 = v(delta1_a)
let delta2 = v(delta2_a)
let delta3 = v(delta3_a)
let delta4 = v(delta4_a)
let delta5 = v(delta5_a)
let delta6 = v(delta6_a)
let delta7 = v(delta7_a)
let delta8 = v(delta8_a)
let delta9 = v(delta9_a)
let delta10 = v(delta10_a)
let delta11 = v(delta11_a)
let delta12 = v(delta12_a)
let delta13 = v(delta13_a)
let delta14 = v(delta14_a)
let delta15 = v(delta15_a)
let delta16 = v(delta16_a)
let delta17 = v(delta17_a)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata sequence.txt tank div16 mask gain_lock est_error count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15 count16 delta0 delta1 delta2 delta3 delta4 delta5 delta6 delta7 delta8 delta9 delta10 delta11 delta12 delta13 delta14 delta15 delta16 delta17
.endc
.end
