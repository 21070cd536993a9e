Fine bit 7 and DITHER settling on the bank capacitance
.include ../spice/wire_loads.spice

* supply and a small 2.44 GHz differential probe on the tank nodes
vdd vdd 0 {vdd}
vtank_p outp 0 sin({vdd/2} 25m 2.44g)
vtank_n outn 0 sin({vdd/2} -25m 2.44g)

* DITHER rises at 10 ns and falls at 30 ns, then bit 7 rises at 50 ns and falls at 75 ns
* DITHER goes first, because 1 % of its step is under 0.01 % of bit 7's, which bit 7's
* slow tail takes longer than 20 ns to reach.
* Each drive enters through 50 ohm and a standard cell.
vdither dither_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
rdither dither_src dither 50
vfine fine_src 0 pwl(0 0 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0)
rfine fine_src drive 50
xin7 drive 0 0 vdd vdd in7 sky130_fd_sc_hd__buf_1
xin_dither dither 0 0 vdd vdd in_dither sky130_fd_sc_hd__buf_1
xdriver vdd 0 in7 0 0 0 0 0 0 0 in_dither line7 line6 line5 line4 line3 line2 line1 line0 dither_line fine_driver
xbank vdd 0 bank_p bank_n line7 line6 line5 line4 line3 line2 line1 line0 dither_bank fine_bank
xwire outp outn bank_p bank_n line7 line6 line5 line4 line3 line2 line1 line0 dither_line dither_bank 0 wire_fine

.option method=gear
.control
save i(vtank_p) v(drive) v(dither) v(dither_bank)
tran 4p 100n 0 4p
let probe = -i(vtank_p)
let drive = v(drive)
let dither = v(dither)
let dither_line = v(dither_bank)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata settle.txt probe drive dither dither_line
.endc
.end
