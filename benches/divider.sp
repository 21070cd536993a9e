Buffer and divide-by-16 driven by the tank
.include ../spice/wire_loads.spice
.param fin=2.4e9
* 0.4 V a side lies under the smallest tank swing read in the band, about 0.48 V a side at the all-zero code.
.param swing=0.4
.param rsource=200

* Feed each block from its own supply
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Drive the tank nodes in antiphase around mid-supply
vtankp srcp 0 sin({vdd/2} {swing} {fin} 0 0 0)
vtankn srcn 0 sin({vdd/2} {swing} {fin} 0 0 180)
rtankp srcp outp {rsource}
rtankn srcn outn {rsource}

* Load the divider with the logic bridge
xbuffer vdd_buf 0 tap_p tap_n clk feedback feedback dco_buffer
xdivider vdd_div 0 clk div16 tspc_div16
xbridge div16 0 0 vdd_logic vdd_logic div16_logic sky130_fd_sc_hd__buf_1

* Add the assembly's wires on the taps, CLK and DIV16
xwire outp outn tap_p tap_n clk div16 0 wire_buffer

.save v(srcp) v(clk) v(div16) v(vdd_buf) i(vbuf) i(vdiv)

.control
tran 1p 60n 0 2p

* Take the threshold from the supply
let mid = mean(v(vdd_buf))/2
let supply = mean(v(vdd_buf))

* Count rising edges after 20 ns before measuring them
let points = length(time)
let late = time[1,points-1] gt 20n
let div_above = v(div16) gt mid
let div_rising = ((div_above[1,points-1] - div_above[0,points-2]) gt 0.5) * late
let div_edges = mean(div_rising) * (points - 1)
let in_above = v(srcp) gt mid
let in_rising = ((in_above[1,points-1] - in_above[0,points-2]) gt 0.5) * late
let in_edges = mean(in_rising) * (points - 1)

* Take the ratio of the two periods from their crossings
if div_edges ge 4 and in_edges ge 21
  meas tran div_first when v(div16)=mid rise=1 td=20n
  meas tran div_last when v(div16)=mid rise=4 td=20n
  meas tran in_first when v(srcp)=mid rise=1 td=20n
  meas tran in_last when v(srcp)=mid rise=21 td=20n
  let div_ratio = ((div_last - div_first)/3) / ((in_last - in_first)/20)
else
  echo "too few edges after 20 ns to measure the ratio"
  let div_ratio = 0
end
let div16_edges = div_edges
print div_ratio div16_edges

* Average each block's supply power after start-up
meas tran buffer_current avg i(vbuf) from=20n to=60n
meas tran divider_current avg i(vdiv) from=20n to=60n
let buffer_mw = -buffer_current * supply * 1e3
let divider_mw = -divider_current * supply * 1e3
print buffer_mw divider_mw

* Take the share of time CLK spends above mid-supply
let clk_high = v(clk) gt mid
meas tran clk_duty avg clk_high from=20n to=60n
print clk_duty

* Take CLK's highest level, which with no swing is its rest level
meas tran clk_peak_v max v(clk) from=20n to=60n
print clk_peak_v
.endc
.end
