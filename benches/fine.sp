Fine bank capacitance over every code
.option klu
vdd vdd 0 {vdd}
vtank_p outp 0 dc {vdd/2} ac 0.5
vtank_n outn 0 dc {vdd/2} ac 0.5 180
xbank vdd 0 outp outn line7 line6 line5 line4 line3 line2 line1 line0 0 fine_bank
vline7 line7 0 0
vline6 line6 0 0
vline5 line5 0 0
vline4 line4 0 0
vline3 line3 0 0
vline2 line2 0 0
vline1 line1 0 0
vline0 line0 0 0

* The bank's admittance is the differential current, (I_P - I_N)/2 into the
* tank nodes, over V(OUTP) - V(OUTN), so a resistor across the tank reads 1/R.
* OUTP's current alone also holds whatever returns through the line tracks.
.control
* take this corner's supply from the operating point
op
let supply = v(vdd)
setplot const
let level_high = op1.supply
let counter = 0

* read the loss at the all-zero code, near the band's low end
ac lin 1 1.98e9 1.98e9
let y_diff = (i(vtank_n) - i(vtank_p))/2/(v(outp) - v(outn))
let loss_us = real(y_diff)*1e6
print loss_us
destroy $curplot

* set each line to its code bit, then read the differential capacitance
while counter < 256
  let rest = counter
  foreach bit 0 1 2 3 4 5 6 7
    let level = (rest - 2*floor(rest/2))*level_high
    alter vline$bit dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 1 2.44e9 2.44e9
  let code = const.counter
  let y_diff = (i(vtank_n) - i(vtank_p))/2/(v(outp) - v(outn))
  let c_diff = imag(y_diff)/(2*pi*2.44e9)
  print code c_diff >> fine.dat
  destroy $curplot
  let const.counter = const.counter + 1
end
.endc
.end
