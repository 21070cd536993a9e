Bank steps at 2.44 GHz
vdd vdd 0 {vdd}
vtank_p outp 0 dc {vdd/2} ac 0.5
vtank_n outn 0 dc {vdd/2} ac 0.5 180
xmsb vdd 0 outp outn msb3 msb2 msb1 msb0 msb_bank
xlsb vdd 0 outp outn lsb4 lsb3 lsb2 lsb1 lsb0 lsb_bank
xfine vdd 0 outp outn line7 line6 line5 line4 line3 line2 line1 line0 0 fine_bank
vmsb3 msb3 0 0
vmsb2 msb2 0 0
vmsb1 msb1 0 0
vmsb0 msb0 0 0
vlsb4 lsb4 0 0
vlsb3 lsb3 0 0
vlsb2 lsb2 0 0
vlsb1 lsb1 0 0
vlsb0 lsb0 0 0
vline7 line7 0 0
vline6 line6 0 0
vline5 line5 0 0
vline4 line4 0 0
vline3 line3 0 0
vline2 line2 0 0
vline1 line1 0 0
vline0 line0 0 0

.control
* take this corner's supply from the operating point
op
let supply = v(vdd)
setplot const
let level_high = op1.supply
let counter = 0

* LSB codes, other banks at 0
while counter < 32
  let rest = counter
  foreach bit 0 1 2 3 4
    let level = (rest - 2*floor(rest/2))*level_high
    alter vlsb$bit dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 1 2.44e9 2.44e9
  let bank = 0
  let code = const.counter
  let c_diff = -imag(i(vtank_p))/(2*pi*2.44e9)
  print bank code c_diff >> tuning.dat
  destroy $curplot
  let const.counter = const.counter + 1
end
foreach bit 0 1 2 3 4
  alter vlsb$bit dc = 0
end

* MSB codes
let const.counter = 0
while counter < 16
  let rest = counter
  foreach bit 0 1 2 3
    let level = (rest - 2*floor(rest/2))*level_high
    alter vmsb$bit dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 1 2.44e9 2.44e9
  let bank = 1
  let code = const.counter
  let c_diff = -imag(i(vtank_p))/(2*pi*2.44e9)
  print bank code c_diff >> tuning.dat
  destroy $curplot
  let const.counter = const.counter + 1
end
foreach bit 0 1 2 3
  alter vmsb$bit dc = 0
end

* fine codes 0 and 255
ac lin 1 2.44e9 2.44e9
let bank = 2
let code = 0
let c_diff = -imag(i(vtank_p))/(2*pi*2.44e9)
print bank code c_diff >> tuning.dat
destroy $curplot
foreach bit 0 1 2 3 4 5 6 7
  alter vline$bit dc = $&level_high
end
ac lin 1 2.44e9 2.44e9
let bank = 2
let code = 255
let c_diff = -imag(i(vtank_p))/(2*pi*2.44e9)
print bank code c_diff >> tuning.dat
.endc
.end
