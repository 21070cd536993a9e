* Estimated wire loads

* Each leaf keeps its own load, so a drawn and extracted block can drop it.
* Every tank rail is a pi section a side: half its capacitance at each end and
* its series resistance between them, in the path of the tank current. Values
* come from Magic's sky130A figures at 27 C (metal4 47 mohm/sq, 8.42 aF/um2 and
* 36.68 aF/um an edge to substrate; metal5 29 mohm/sq, 6.32 aF/um2 and 38.85
* aF/um), with the temperature coefficients of the kit's metal resistors (tc1
* 3.424e-3 for metal4, 3.5e-3 for metal5).
* The FINE lines, CLK and DIV16 keep their capacitance alone, because they carry
* no tank current: each fine bit's P and N units return equal and opposite
* currents on their shared line, and CLK and DIV16 are the buffer's and the
* divider's outputs. DITHER also keeps its resistance, because its settling
* within a DIV16 period is a figure of its own.

* tank rails from the core to the coil's terminals
* Metal5 40 um wide and 300 um long: 7.5 squares, 0.218 ohm and 99 fF a side.
* The rails carry the whole coil current. Half the width would double their
* loss, and twice the width would add 76 fF a side against the band top.
.subckt wire_core OUTP OUTN COILP COILN VSS
cnear_p OUTP VSS 49.5f
cnear_n OUTN VSS 49.5f
rwire_p OUTP COILP 0.218 tc1=3.5e-3
rwire_n OUTN COILN 0.218 tc1=3.5e-3
cfar_p COILP VSS 49.5f
cfar_n COILN VSS 49.5f
.ends

* tank rails from the core to the MSB bank
* The bank sits against the core, because with its switches on it carries
* about 40 % of the tank current at the all-zero code.
* Metal5 20 um wide and 40 um long: 2 squares, 0.058 ohm and 8.2 fF a side.
.subckt wire_msb OUTP OUTN BANKP BANKN VSS
cnear_p OUTP VSS 4.1f
cnear_n OUTN VSS 4.1f
rwire_p OUTP BANKP 0.058 tc1=3.5e-3
rwire_n OUTN BANKN 0.058 tc1=3.5e-3
cfar_p BANKP VSS 4.1f
cfar_n BANKN VSS 4.1f
.ends

* tank rails from the core to the LSB bank
* Metal4 2 um wide and 60 um long: 30 squares, 1.41 ohm and 5.4 fF a side.
.subckt wire_lsb OUTP OUTN BANKP BANKN VSS
cnear_p OUTP VSS 2.7f
cnear_n OUTN VSS 2.7f
rwire_p OUTP BANKP 1.41 tc1=3.424e-3
rwire_n OUTN BANKN 1.41 tc1=3.424e-3
cfar_p BANKP VSS 2.7f
cfar_n BANKN VSS 2.7f
.ends

* tank rails from the core to the fine array's spines, and lines from the driver
* Metal5 20 um wide and 100 um long: 5 squares, 0.145 ohm and 20.4 fF a side.
.subckt wire_fine OUTP OUTN BANKP BANKN LINE7 LINE6 LINE5 LINE4 LINE3 LINE2 LINE1 LINE0
+ DITHER_DRIVER DITHER_BANK VSS
cnear_p OUTP VSS 10.2f
cnear_n OUTN VSS 10.2f
rwire_p OUTP BANKP 0.145 tc1=3.5e-3
rwire_n OUTN BANKN 0.145 tc1=3.5e-3
cfar_p BANKP VSS 10.2f
cfar_n BANKN VSS 10.2f

* array metal loss
* The capacitance-only extraction leaves out the array's own rail resistance.
* This 60 uS across the spines stands for it at the bound of the array's own
* loss row (RC extraction, all-zero code, 1.98 GHz), so it is a bound, not a
* measured figure.
rarray_loss BANKP BANKN 16.67k

cline7 LINE7 VSS 5f
cline6 LINE6 VSS 5f
cline5 LINE5 VSS 5f
cline4 LINE4 VSS 5f
cline3 LINE3 VSS 5f
cline2 LINE2 VSS 5f
cline1 LINE1 VSS 5f
cline0 LINE0 VSS 5f

* DITHER from the driver
* Metal3 0.6 um wide and 60 um long: 100 squares, 4.7 ohm and 5 fF.
cdither_near DITHER_DRIVER VSS 2.5f
rdither DITHER_DRIVER DITHER_BANK 4.7 tc1=3.424e-3
cdither_far DITHER_BANK VSS 2.5f
.ends

* buffer taps from the core, clock and divided clock
* Taps in metal4 1 um wide and 40 um long: 40 squares, 1.88 ohm and 3.3 fF a side.
.subckt wire_buffer OUTP OUTN BUFP BUFN CLK DIV16 VSS
cnear_p OUTP VSS 1.65f
cnear_n OUTN VSS 1.65f
rwire_p OUTP BUFP 1.88 tc1=3.424e-3
rwire_n OUTN BUFN 1.88 tc1=3.424e-3
cfar_p BUFP VSS 1.65f
cfar_n BUFN VSS 1.65f
cclk CLK VSS 3f
cdiv DIV16 VSS 5f
.ends
