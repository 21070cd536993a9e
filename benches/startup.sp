Start-up from enable with seeded tank noise
.include ../spice/dco.spice

* supplies and bias; EN is high for the noise analysis and rises at 10 ns in the transient
vdd vdd 0 {vdd}
ibias ibias 0 25u
ven en_src 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
ren en_src en 50

* mid code: MSB = 8, LSB = 16, FINE = 128
xdco vdd 0 en ibias outp outn vdd 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 0 div16 dco
cpa_p outp 0 30f
cpa_n outn 0 30f
xload div16 0 0 vdd vdd load sky130_fd_sc_hd__buf_1

* noise test input and the seeded noise that stands in for it
* Gaussian samples every 50 ps, linearly joined: each sample is a breakpoint
* that restarts the integration, so 10 ps samples made the transient four
* times slower. The joined samples' spectrum falls as sinc^4(f*50p), 0.4 dB at
* 2.4 GHz, which the sizing below corrects at the tank's resonance.
itest 0 outp dc 0 ac 1
vunit unit 0 dc 0 trrandom(2 50p 0 1 0)
gnoise outn outp unit 0 0

* Leakage alone sets the divider's dynamic nodes at DC, so Newton fails on the
* enabled circuit and ngspice's transient fallback lands on the disabled core.
* A noiseless 10 Gohm from every node to ground defines those nodes, so Newton
* converges on the enabled core, with gmin stepping at most.
.option rshunt=1e10

.control
* print the enabled core's operating point
op
let op_outp_v = v(outp)
let op_outn_v = v(outn)
let op_tail_v = v(xdco.xcore.tail)
let op_tail_gate_v = v(xdco.xcore.tail_gate)
print op_outp_v op_outn_v op_tail_v op_tail_gate_v

* size the noise from the tank's equivalent input noise at resonance
noise v(outp,outn) itest dec 400 1.5e9 3.5e9
setplot noise1
let output_noise = onoise_spectrum
let input_noise = inoise_spectrum
let peak = vecmax(output_noise)
let index = 0
let input_density = 0
while index < length(output_noise)
  if output_noise[index] = peak
    let input_density = input_noise[index]
    let f_peak = frequency[index]
  end
  let index = index + 1
end
* single-ended input, so the differential current is half; 50 ps samples of
* white noise, raised by the interpolation's loss at the resonance
let shape = pi*f_peak*50p
let sinc = sin(shape)/shape
let sigma = input_density/2/sqrt(2*50p)/(sinc*sinc)
print input_density sinc sigma
alter gnoise gain = $&sigma

* Switch to KLU for the transient only, because it breaks .noise. The noise
* source's gain is altered in place, since a reset would drop the option.
option klu

* Steps of up to 20 ps make the simulated tank run about 0.6 % slow (trapezoidal
* frequency warping); DIV16 is judged against the tank frequency of this run.
save v(outp) v(outn) v(div16)
tran 10p 150n 0 20p
let tank = v(outp) - v(outn)
let div16 = v(div16)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata startup.txt tank div16
.endc
.end
