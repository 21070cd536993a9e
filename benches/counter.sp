Counter reading over one 100 ns mask
* KLU, because the extracted fine array's coupling fills the matrix
.option klu
.include whole_circuit.spice

.save v(vdd) v(outp) v(outn) v(div16) v(mask_a) i(vdd)
.save v(count0_a) v(count1_a) v(count2_a) v(count3_a) v(count4_a) v(count5_a) v(count6_a) v(count7_a) v(count8_a) v(count9_a) v(count10_a) v(count11_a) v(count12_a) v(count13_a) v(count14_a) v(count15_a) v(count16_a)
.control
* XSPICE lowers trtol from 7 to 1 for the whole circuit when A devices are
* present; xtrtol keeps ngspice's default of 7, which halves the timepoints.
* Steps of up to 20 ps make the simulated tank run about 0.6 % slow at 2.3 GHz
* (trapezoidal frequency warping); every count is judged against the tank
* frequency measured in this same run, so no row depends on it.
set xtrtol=7
tran 10p 385n 0 20p

* supply power with FINE held at 255
meas tran supply_current avg i(vdd) from=180n to=380n
let power_mw = -supply_current*v(vdd)[0]*1e3
print power_mw

* waveforms for the count check
let tank = v(outp) - v(outn)
let div16 = v(div16)
let mask = v(mask_a)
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
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata counter.txt tank div16 mask count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15 count16
.endc
.end
