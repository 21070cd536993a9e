Fine code 118 to 138 and back across the carry
* KLU, because the extracted fine array's coupling fills the matrix
.option klu
.include ../spice/dco.spice

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 25u
ven en_src 0 {vdd}
ren en_src en 50

* MSB = 8, LSB = 16, FINE from the sources below, PA driver and counter input as loads
xdco vdd 0 en ibias outp outn vdd 0 0 0 vdd 0 0 0 0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 0 div16 dco
cpa_p outp 0 30f
cpa_n outn 0 30f
xload div16 0 0 vdd vdd load sky130_fd_sc_hd__buf_1
ikick outn outp pulse(0 2m 0 20p 20p 100p 1)

* FINE steps from 118 to 138 at 70 ns and back at 115 ns, every bit with a 100 ps edge
* Bits 2 to 7 change, with bit 7 against the rest, as at the 127 to 128 carry.
.param up = 70n
.param down = 115n
.param edge = 100p
vfine7 fine7 0 pwl(0 0 {up} 0 {up+edge} {vdd} {down} {vdd} {down+edge} 0)
vfine6 fine6 0 pwl(0 {vdd} {up} {vdd} {up+edge} 0 {down} 0 {down+edge} {vdd})
vfine5 fine5 0 pwl(0 {vdd} {up} {vdd} {up+edge} 0 {down} 0 {down+edge} {vdd})
vfine4 fine4 0 pwl(0 {vdd} {up} {vdd} {up+edge} 0 {down} 0 {down+edge} {vdd})
vfine3 fine3 0 pwl(0 0 {up} 0 {up+edge} {vdd} {down} {vdd} {down+edge} 0)
vfine2 fine2 0 pwl(0 {vdd} {up} {vdd} {up+edge} 0 {down} 0 {down+edge} {vdd})
vfine1 fine1 0 {vdd}
vfine0 fine0 0 0

.save v(outp) v(outn) v(xdco.xtank.line7) v(xdco.xtank.line6) v(xdco.xtank.line5)
.save v(xdco.xtank.line4) v(xdco.xtank.line3) v(xdco.xtank.line2)
.control
* Steps of up to 10 ps make the tank run about 0.15 % slow (trapezoidal frequency
* warping), alike before and after each step, so the phase offset is not moved.
tran 10p 160n 0 10p
let tank = v(outp) - v(outn)
let line7 = v(xdco.xtank.line7)
let line6 = v(xdco.xtank.line6)
let line5 = v(xdco.xtank.line5)
let line4 = v(xdco.xtank.line4)
let line3 = v(xdco.xtank.line3)
let line2 = v(xdco.xtank.line2)
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata carry.txt tank line7 line6 line5 line4 line3 line2
.endc
.end
