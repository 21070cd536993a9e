Core negative conductance against the tank loss at both band ends
.include ../spice/dco.spice

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 25u
ven en 0 {vdd}

* core and tank joined through current probes, every bank bit on one code source
xcore vdd 0 en ibias core_p core_n dco_core
vprobe_p outp core_p 0
vprobe_n outn core_n 0
xtank vdd 0 outp outn code code code code code code code code code
+ code code code code code code code code 0 div16 dco_tank
vcode code 0 0
cpa_p outp 0 30f
cpa_n outn 0 30f
xload div16 0 0 vdd vdd load sky130_fd_sc_hd__buf_1

* differential test current
itest_p 0 outp dc 0 ac 0.5
itest_n 0 outn dc 0 ac 0.5 180

* The ratio is -Re(Ycore)/Re(Ytank) where the total susceptance crosses zero.
* The same sample is swept at the all-zero code (lowest frequency, highest
* coil loss) and at the all-ones code (the banks' switches on), and ratio is
* the worse of the two ends. The sweep reaches 4.5 GHz because the all-ones
* small-signal resonance lies between 2.84 GHz (slow) and 3.27 GHz (fast).
.control
* take this corner's supply from the operating point
op
let supply = v(vdd)
setplot const
let code_levels = vector(2)
let code_levels[0] = 0
let code_levels[1] = op1.supply
let failed = 0
let end_index = 0

foreach band low high
  let level = const.code_levels[const.end_index]
  alter vcode dc = $&level
  ac lin 1201 1.5e9 4.5e9
  let vdiff = v(outp) - v(outn)
  let ytotal = 0.5/vdiff
  let ycore = (i(vprobe_p) - i(vprobe_n))/2/vdiff
  let btotal = imag(ytotal)
  let gcore = real(ycore)
  let gtank = real(ytotal - ycore)

  * check for exactly one resonance in the sweep, because a failed meas keeps an old value
  let points = length(btotal)
  let sign_changes = mean((btotal[0,points-2]*btotal[1,points-1]) lt 0)*(points-1)
  if sign_changes ne 1
    echo "error: the $band band end has $&sign_changes susceptance zero crossings in the sweep"
    let const.failed = 1
  else
    meas ac f_zero when btotal=0 cross=1
    meas ac g_core find gcore at=f_zero
    meas ac g_tank find gtank at=f_zero
    let band_ratio = -g_core/g_tank
    set sweep = $curplot
    setplot const
    let ratio_$band = {$sweep}.band_ratio
    let g_core_ms_$band = {$sweep}.g_core*1e3
    let g_tank_ms_$band = {$sweep}.g_tank*1e3
    let f_ghz_$band = {$sweep}.f_zero/1e9
    destroy $sweep
  end
  setplot const
  let end_index = end_index + 1
end

* stop without figures when either end could not be measured
if failed ne 0
  quit 1
end

* take the worse band end
let ratio = ratio_low
if ratio_high lt ratio_low
  let ratio = ratio_high
end
print ratio ratio_low ratio_high
print g_core_ms_low g_tank_ms_low f_ghz_low
print g_core_ms_high g_tank_ms_high f_ghz_high
.endc
.end
