Bank plates and switches under the band ends' swing
* Each tank side swings as far as a tank node goes from its mean on the band deck at fast with the
* fine bank extracted. The deck at fast gave a differential amplitude of 1.323 V at the all-ones code
* (2.709 GHz) and 1.111 V at the all-zero code (2.158 GHz) from 40 to 56 ns. A node's upward
* excursion at the top code was 0.656 V for 1.259 V of amplitude in an earlier run of that deck, more
* than half the amplitude, so the top swing is scaled from it, and the bottom one is half the
* amplitude. Fast has the highest supply and VMID, so the other corners run with the same swing.
.param fin_top=2.709e9
.param swing_top=0.689
.param fin_bottom=2.158e9
.param swing_bottom=0.556

* supply
vdd vdd 0 {vdd}

* Drive each tank in antiphase
vtop_p top_p 0 sin({vdd/2} {swing_top} {fin_top} 0 0 0)
vtop_n top_n 0 sin({vdd/2} {swing_top} {fin_top} 0 0 180)
vbottom_p bottom_p 0 sin({vdd/2} {swing_bottom} {fin_bottom} 0 0 0)
vbottom_n bottom_n 0 sin({vdd/2} {swing_bottom} {fin_bottom} 0 0 180)

* all-ones code, every unit off
xtop_msb vdd 0 top_p top_n vdd vdd vdd vdd msb_bank
xtop_lsb vdd 0 top_p top_n vdd vdd vdd vdd vdd lsb_bank

* all-zero code, every switch on
xbottom_msb vdd 0 bottom_p bottom_n 0 0 0 0 msb_bank
xbottom_lsb vdd 0 bottom_p bottom_n 0 0 0 0 0 lsb_bank

.save v(top_p) v(bottom_p)
.save v(xtop_msb.platep3) v(xtop_msb.platen3) v(xtop_lsb.platep0) v(xtop_lsb.platen0)
.save v(xbottom_msb.gate3) v(xbottom_msb.platep3) v(xbottom_msb.platen3)
.save v(xbottom_lsb.gate0) v(xbottom_lsb.platep0) v(xbottom_lsb.platen0)
.control
* Run past the plates' settling through the 50 kohm bias, about 100 ns
tran 5p 400n 0 5p

* MSB bit 3 carries the most plate, LSB bit 0 the least
let off_msb_p = v(xtop_msb.platep3)
let off_msb_n = v(xtop_msb.platen3)
let off_lsb_p = v(xtop_lsb.platep0)
let off_lsb_n = v(xtop_lsb.platen0)
let on_msb_gate = v(xbottom_msb.gate3)
let on_msb_p = v(xbottom_msb.platep3)
let on_msb_n = v(xbottom_msb.platen3)
let on_lsb_gate = v(xbottom_lsb.gate0)
let on_lsb_p = v(xbottom_lsb.platep0)
let on_lsb_n = v(xbottom_lsb.platen0)

* Print the swing applied beside the figures
let swing_top_v = (vecmax(v(top_p)) - vecmin(v(top_p)))/2
let swing_bottom_v = (vecmax(v(bottom_p)) - vecmin(v(bottom_p)))/2
print swing_top_v swing_bottom_v

set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata plates.txt off_msb_p off_msb_n off_lsb_p off_lsb_n on_msb_gate on_msb_p on_msb_n on_lsb_gate on_lsb_p on_lsb_n
.endc
.end
