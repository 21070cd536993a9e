* Estimated wire loads

* Each leaf keeps its own load, so a drawn and extracted block can drop it.

* tank rails at the core, 300 um of wide metal 4 per side
.subckt wire_core OUTP OUTN VSS
cout_p OUTP VSS 15f
cout_n OUTN VSS 15f
.ends

* tank rails along the MSB bank
.subckt wire_msb OUTP OUTN VSS
cout_p OUTP VSS 10f
cout_n OUTN VSS 10f
.ends

* tank rails along the LSB bank
.subckt wire_lsb OUTP OUTN VSS
cout_p OUTP VSS 5f
cout_n OUTN VSS 5f
.ends

* tank rails from the fine array's spines to the core, and lines from the driver
* The array's own rails and lines come with its extracted layout.
.subckt wire_fine OUTP OUTN LINE7 LINE6 LINE5 LINE4 LINE3 LINE2 LINE1 LINE0 VSS
cout_p OUTP VSS 8f
cout_n OUTN VSS 8f
cline7 LINE7 VSS 5f
cline6 LINE6 VSS 5f
cline5 LINE5 VSS 5f
cline4 LINE4 VSS 5f
cline3 LINE3 VSS 5f
cline2 LINE2 VSS 5f
cline1 LINE1 VSS 5f
cline0 LINE0 VSS 5f
.ends

* buffer taps, clock and divided clock
.subckt wire_buffer OUTP OUTN CLK DIV16 VSS
cout_p OUTP VSS 3f
cout_n OUTN VSS 3f
cclk CLK VSS 3f
cdiv DIV16 VSS 5f
.ends
