Band edges from an initial kick
* KLU, because the extracted fine array's coupling fills the matrix
.option klu
.include ../spice/dco.spice

* supplies and bias
vdd vdd 0 {vdd}
ibias_low ibias_low 0 25u
ibias_high ibias_high 0 25u
ven en_src 0 {vdd}
ren en_src en 50

* codes all 0 and all 1
xlow vdd 0 en ibias_low outp_low outn_low 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 div_low dco
xhigh vdd 0 en ibias_high outp_high outn_high vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 div_high dco

* PA driver and counter input as loads
cpa_low_p outp_low 0 30f
cpa_low_n outn_low 0 30f
cpa_high_p outp_high 0 30f
cpa_high_n outn_high 0 30f
xload_low div_low 0 0 vdd vdd load_low sky130_fd_sc_hd__buf_1
xload_high div_high 0 0 vdd vdd load_high sky130_fd_sc_hd__buf_1

* kick the tanks apart
ikick_low outn_low outp_low pulse(0 2m 0 20p 20p 100p 1)
ikick_high outn_high outp_high pulse(0 2m 0 20p 20p 100p 1)

.save v(outp_low) v(outn_low) v(outp_high) v(outn_high)
.control
tran 5p 80n 0 5p

* waveforms for the frequency
let low = v(outp_low) - v(outn_low)
let high = v(outp_high) - v(outn_high)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata band.txt low high
.endc
.end
