Fine bit 7 settling on the bank capacitance
.include ../spice/wire_loads.spice

* supply and a small 2.44 GHz differential probe on the tank nodes
vdd vdd 0 {vdd}
vtank_p outp 0 sin({vdd/2} 25m 2.44g)
vtank_n outn 0 sin({vdd/2} -25m 2.44g)

* bit 7 rises at 10 ns and falls at 35 ns, through 50 ohm into a standard cell
vfine fine_src 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0)
rfine fine_src drive 50
xin7 drive 0 0 vdd vdd in7 sky130_fd_sc_hd__buf_1
xdriver vdd 0 in7 0 0 0 0 0 0 0 line7 line6 line5 line4 line3 line2 line1 line0 fine_driver
xbank vdd 0 bank_p bank_n line7 line6 line5 line4 line3 line2 line1 line0 fine_bank
xwire outp outn bank_p bank_n line7 line6 line5 line4 line3 line2 line1 line0 0 wire_fine

.option method=gear
.control
save i(vtank_p) v(drive)
tran 4p 60n 0 4p
let probe = -i(vtank_p)
let drive = v(drive)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata settle.txt probe drive
.endc
.end
