* DCO assembly

.include coil.spice
.include wire_loads.spice

* whole oscillator
.subckt dco VDD VSS EN IBIAS OUTP OUTN MSB[3] MSB[2] MSB[1] MSB[0]
+ LSB[4] LSB[3] LSB[2] LSB[1] LSB[0]
+ FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0] DITHER DIV16
xcore VDD VSS EN IBIAS OUTP OUTN dco_core
xtank VDD VSS OUTP OUTN MSB[3] MSB[2] MSB[1] MSB[0] LSB[4] LSB[3] LSB[2] LSB[1] LSB[0]
+ FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0] DITHER DIV16 dco_tank
.ends

* Everything that the core drives, kept apart so that a bench can measure the
* core's admittance against the tank's. The boundary cells are the IP's own:
* the divided clock leaves through a standard cell and every FINE bit and
* DITHER enter through one, so each digital neighbour sees a real gate.
.subckt dco_tank VDD VSS OUTP OUTN MSB[3] MSB[2] MSB[1] MSB[0]
+ LSB[4] LSB[3] LSB[2] LSB[1] LSB[0]
+ FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0] DITHER DIV16

* tank, each block at the far end of its own rails from the core
xcoil COILP COILN VSS coil
xmsb VDD VSS MSBP MSBN MSB[3] MSB[2] MSB[1] MSB[0] msb_bank
xlsb VDD VSS LSBP LSBN LSB[4] LSB[3] LSB[2] LSB[1] LSB[0] lsb_bank
xfine VDD VSS FINEP FINEN LINE7 LINE6 LINE5 LINE4 LINE3 LINE2 LINE1 LINE0 DITHER_BANK fine_bank

* fine lines
xin7 FINE[7] VSS VSS VDD VDD IN7 sky130_fd_sc_hd__buf_1
xin6 FINE[6] VSS VSS VDD VDD IN6 sky130_fd_sc_hd__buf_1
xin5 FINE[5] VSS VSS VDD VDD IN5 sky130_fd_sc_hd__buf_1
xin4 FINE[4] VSS VSS VDD VDD IN4 sky130_fd_sc_hd__buf_1
xin3 FINE[3] VSS VSS VDD VDD IN3 sky130_fd_sc_hd__buf_1
xin2 FINE[2] VSS VSS VDD VDD IN2 sky130_fd_sc_hd__buf_1
xin1 FINE[1] VSS VSS VDD VDD IN1 sky130_fd_sc_hd__buf_1
xin0 FINE[0] VSS VSS VDD VDD IN0 sky130_fd_sc_hd__buf_1
xin_dither DITHER VSS VSS VDD VDD IN_DITHER sky130_fd_sc_hd__buf_1
xdriver VDD VSS IN7 IN6 IN5 IN4 IN3 IN2 IN1 IN0 IN_DITHER
+ LINE7 LINE6 LINE5 LINE4 LINE3 LINE2 LINE1 LINE0 DITHER_LINE fine_driver

* output buffer and divider
xbuffer VDD VSS BUFP BUFN CLK BUFFER_BIAS BUFFER_BIAS dco_buffer
xdivider VDD VSS CLK DIV16_RAW tspc_div16
xout DIV16_RAW VSS VSS VDD VDD DIV16 sky130_fd_sc_hd__buf_1

* estimated wiring, from the core's tank nodes (OUTP, OUTN) out to each block
xwire_core OUTP OUTN COILP COILN VSS wire_core
xwire_msb OUTP OUTN MSBP MSBN VSS wire_msb
xwire_lsb OUTP OUTN LSBP LSBN VSS wire_lsb
xwire_fine OUTP OUTN FINEP FINEN LINE7 LINE6 LINE5 LINE4 LINE3 LINE2 LINE1 LINE0
+ DITHER_LINE DITHER_BANK VSS wire_fine
xwire_buffer OUTP OUTN BUFP BUFN CLK DIV16_RAW VSS wire_buffer
.ends
