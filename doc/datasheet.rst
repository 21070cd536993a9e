mustune-dco datasheet
=====================

mustune-dco is a 2.4 GHz LC digitally controlled oscillator in SKY130 for the
FSK transmitter of a low-power radio. A complementary cross-coupled core drives
a tank of an off-core 4.0 nH coil (Q of 10) and three capacitor banks. A 4-bit
MSB bank and a 5-bit LSB bank of switched MIM pairs set the channel, and an
8-bit fine bank of identical MOS-gate units sets the data deviation. A buffer
and a TSPC divide-by-16 feed a 17-bit counter. The IP measures its own fine
step with that counter, so that your modem can set the fine code for a given
deviation without a loop.

The IP runs from one 1.7 to 1.9 V supply over -10 to 85 C. Its oscillator,
buffer and divider draw about 4.3 mW at typical, and its logic about 3.3 mW
more (OpenSTA on the routed logic, with the switching activity of a
gate-level run of the routed netlist through an estimation and through
modulation, in the flow bench).

Ports
-----

==================  =========  ===============================================================
Port                Direction  Description
==================  =========  ===============================================================
VDD, VSS            supply     1.7 to 1.9 V, one supply for analog and logic
EN                  input      Enables the core's tail current
IBIAS               input      25 uA drawn out of the pin by the chip's bias generator
OUTP, OUTN          output     Tank nodes, to a PA driver of at most 30 fF a side
MSB<3:0>            input      Coarse bank, one MSB step is about 16 LSB steps
LSB<4:0>            input      Medium bank
FINE_IN<7:0>        input      Fine code, which the bank follows while no estimation runs
REF                 input      40 MHz reference clock
RST_N               input      Asynchronous reset of the logic, active low
START               input      A rising edge starts one estimation, or restarts one under way
MASK_CYCLES<15:0>   input      Mask length T in REF cycles, 1 to 32768
DELTA_N<17:0>       output     Signed count difference N_max - N_min of the last estimation
GAIN_LOCK           output     The last estimation completed with plausible counts
EST_ERROR           output     The last estimation failed
FINE_FRAC<4:0>      input      Fraction of a fine step in 1/32, dithered while DITHER_EN is high
DITHER_EN           input      Runs the dither of the fine bank
DATA_EN             input      Starts direct modulation once DEV_VALID is high
TX_DATA             input      Data bit, sampled on REF: 1 raises the frequency by the deviation, 0 lowers it
DEVIATION<9:0>      input      Peak deviation in kHz, 0 to 1023
DEV_CODE<12:0>      output     Deviation in 1/32 fine steps at the current channel
DEV_VALID           output     DEV_CODE holds for the current estimate, channel and DEVIATION
DEV_ERROR           output     No usable estimate, a deviation out of range, or a code clamped at 0 or 255
DIV16               output     Tank frequency divided by 16
==================  =========  ===============================================================

Every code raises the frequency as it rises. The logic also brings out COUNT,
OVERFLOW and CNT_MASK for test. It watches MSB and LSB as well as FINE_IN, so
that it can tell when the channel has moved.

Operation
---------

The figures in this section come from the CI run of commit cf5414e, before
the tail was raised to 182 fingers and the wire loads were given Magic's
resistance and capacitance, so the frequencies at a given code now lie about 4
to 6 % lower. The electrical characteristics and the plots below come from the
later CI run of commit 5e71ccb. Steps and settling are on transistors
with the fine bank extracted, and the step estimate is the model's.

Start-up
~~~~~~~~

The core's tail mirrors IBIAS with 182 fingers against the reference's 2, a
nominal ratio of 91. The tail's drain sits much closer to VDD than the
reference's, so the real ratio is lower: 80 at tt, 79 at slow, 72 at cold and
82 at fast, or 1.8 to 2.05 mA from 25 uA (operating points of the core's
schematic alone with the coil across it). At cold the tail is close to the
triode region, so its current there follows the supply more than IBIAS.

Apply VDD and IBIAS, then raise EN. The tank reaches 80 % of its final swing
within 74 ns at every corner, and DIV16 runs at the tank frequency over
16 within 74 ns (see the electrical characteristics). With no tank swing, as
with EN low, DIV16 stays still, so a stopped oscillator gives no count.

Setting the channel
~~~~~~~~~~~~~~~~~~~

The channel is set by MSB, LSB and FINE_IN together. In the model of the CI
run named under Electrical characteristics, an MSB step at typical is 28 to 51
MHz, an LSB step 1.5 to 3.6 MHz and a fine step about 28 kHz, all growing with
the frequency. Each bank's step lies inside the range of the banks below it,
so every frequency from 2.40 to 2.48 GHz can be reached at tt, slow, cold and
fast, but not at ff_hot (see Limitations). The
code that gives a channel moves with process, supply and temperature by about
seven MSB steps (see the plot of frequency against code), so it must come from
your radio's frequency loop or a count against REF, not from a fixed table.
Keep FINE_IN near 128 when you choose MSB and LSB, so that the fine range is
free on both sides for the deviation.

Stepping FINE_IN
~~~~~~~~~~~~~~~~

Once the channel is set, you can modulate the carrier yourself by stepping
FINE_IN up and down from its centre code. FINE_IN passes through one boundary
cell (sky130_fd_sc_hd__buf_1) a bit and a line driver inside the IP. The
largest bit settles on the bank with a time constant of at most 1.8 ns, so a
new symbol is within 1 % of its frequency step after 8.2 ns at most, well
inside a 1 Mb/s symbol. On the extracted array the 255 steps differ by about 4
% at typical (28.6 to 29.8 kHz), so the deviation is the mean step times the
code offset to that accuracy. The IP can also do this for you from its own
estimate (see Direct modulation below).

Estimating the fine step
~~~~~~~~~~~~~~~~~~~~~~~~

The fine step depends on process and temperature by about a factor of two (21
to 39 kHz over the corners), so you measure it on the part. Set MSB and LSB
for the channel, set MASK_CYCLES to T (32768 for the full accuracy), and raise
START. After START is synchronised to REF, the logic clears both flags,
captures MASK_CYCLES, and then:

1. Drives FINE all high and waits SETTLE REF cycles (8).
2. Opens the counter for exactly T REF cycles, waits 3 more, and takes the
   count of DIV16 edges as N_max.
3. Drives FINE all low, waits SETTLE cycles, counts for T cycles, waits 3, and
   takes N_min.
4. Sets DELTA_N = N_max - N_min and raises exactly one of GAIN_LOCK and
   EST_ERROR. FINE then follows FINE_IN again.

An estimation takes 2·(SETTLE + T + 3) REF cycles plus the START synchroniser,
about 1.64 ms with T = 2^15. FINE swings over its whole range during that time,
so keep the power amplifier off.

The mean fine step at the channel's code is

   step = 16 · DELTA_N · f_REF / (255 · T)

with f_REF = 40 MHz. The step grows with the cube of the frequency, so a step
measured on one channel is 1 % off on a channel about 8 MHz away. Run the
estimation again whenever the channel moves by more than about 8 MHz.

Using DELTA_N
~~~~~~~~~~~~~

The fine code offset for a deviation Δf is

   codes = Δf / step = Δf · 255 · T / (16 · DELTA_N · f_REF)

For example, the model at typical puts the estimation code (MSB 9, LSB 19) at
2.440 GHz, where T = 32768 gives DELTA_N = 369. The step is then 16 · 369 ·
40 MHz / (255 · 32768) = 28.26 kHz, against a true mean step of 28.35 kHz,
and a deviation of 250 kHz needs 250 / 28.26 = 8.85 codes. You would send
FINE_IN = 128 + 9 for a one and 128 - 9 for a zero, and the remaining 0.15
code is the deviation error, unless the dither of the fine bank takes it up
(see below).

Flags and error cases
~~~~~~~~~~~~~~~~~~~~~

EST_ERROR rises when T is 0 or above 2^15, when the counter overflows, when
either count lies outside T·[1.9, 3.0] GHz / 640 MHz, or when T is at least
2^12 and DELTA_N is not positive. Every wait is counted in REF cycles, so a
stopped oscillator cannot hang the sequence, and ends it in EST_ERROR. A short
mask is legal, but DELTA_N then carries about one count of quantisation, and
an estimate within 3 % of the mean step needs T of at least 2^14.

Note that the flags of the previous estimation stay valid for 2 to 3 REF
cycles after START rises. Hold START high and low for at least 2 REF cycles
each, and wait for both flags to be low before you wait for the result. A
START held high through reset starts nothing, and so does a START that stays
high after an estimation. A rising edge of START during an estimation restarts
it, and RST_N returns FINE to FINE_IN. Drive START, DITHER_EN and DATA_EN to
a known level before RST_N rises, because the outputs are only known after
reset when these inputs are.

Fractional fine steps
~~~~~~~~~~~~~~~~~~~~~

The fine bank holds one more unit a side, on its own line DITHER, which a
5-bit first-order accumulator in the logic toggles at the DIV16 rate (about
150 MHz). Set FINE_FRAC to the fraction in 1/32 of a step and raise
DITHER_EN. The accumulator adds FINE_FRAC on every DIV16 edge and drives
DITHER with its carry, so DITHER is high on exactly FINE_FRAC of every 32
clocks and the integer code stays on FINE. FINE_FRAC and DITHER_EN may change
at any time: the logic takes them into the DIV16 domain through a held
register and a handshake, so old and new bits never mix. A constant fraction
gives sidebands at multiples of f_DIV16/32 (4.7 MHz and up), at most -72 dBc
(FINE_FRAC 1 or 31), and under modulation at 1 Mb/s the dither's phase noise
at 1 MHz is at most -154.6 dBc/Hz (model, every corner, from the accumulator's
own sequence and the corner's fine step, CI run of 16fa9f1). Random data at
1 Mb/s has a null at 1 MHz, and at 0.5 MHz the same noise reaches -137.1
dBc/Hz (model, slow, same run).

With FINE_FRAC 16 the frequency moves by 0.536 of a fine step at typical
(transistors with the logic in co-simulation, fine bank extracted, CI run of
16fa9f1), against 0.5. The integer code on FINE is not affected. Note that DITHER's own settling is slower than
its row asks (about 1 ns against 0.5 ns), which still leaves the unit settled
well within a DIV16 period of about 6.5 ns.

Direct modulation
~~~~~~~~~~~~~~~~~

The IP can modulate from its own estimate. After an estimation with T of at
least 2^14 ends in GAIN_LOCK, a divider computes

   DEV_CODE = round(510 · DEVIATION · T / (40000 · DELTA_N))

the deviation in 1/32 fine steps, and raises DEV_VALID 35 REF cycles later.
With DATA_EN and DEV_VALID high, the code on each REF edge is FINE_IN · 32 +
FINE_FRAC plus DEV_CODE when TX_DATA is 1 and minus DEV_CODE when it is 0.
Its integer part drives FINE and its fraction the dither, which always runs
in this mode. To send data:

1. Set the channel (MSB, LSB, FINE_IN near 128) and DEVIATION (250 for a
   BLE-type signal at 1 Mb/s).
2. Run an estimation with T = 32768 and wait for GAIN_LOCK.
3. Wait for DEV_VALID, then raise DATA_EN and clock TX_DATA on REF.

DEV_VALID falls at START, at reset and at any change of DEVIATION, which
starts a new division, and FINE returns to FINE_IN and FINE_FRAC until it
rises again. A rising edge of START during modulation stops it, and the
estimation runs as usual.

The step grows with the cube of the frequency, so the estimate keeps its
centre count, N_max + N_min. When MSB, LSB or FINE_IN differ from the word at
which DEV_CODE was computed, DEV_VALID falls, the logic counts DIV16 over 2^10
REF cycles at the new code (about 26 us) and scales DEV_CODE by the cube of
the ratio of the two counts in one rounding, 107 REF cycles after the count.
You need a new estimation only when the temperature or the supply has moved.

DEV_CODE keeps its last value while DEV_VALID is low, so read it only while
DEV_VALID is high. After reset DEV_VALID and DEV_ERROR are both low until an
estimation ends.

DEV_ERROR rises when the last estimation failed or used T below 2^14, when
DELTA_N is not positive, when DEV_CODE would pass 8191, when the channel count
lies outside 3040 to 4800, or while a modulated code is clamped at 0 or at
255 + 31/32. Keep FINE_IN at least DEV_CODE/32 codes away from 0 and 255 to
avoid the clamp. The true deviation at 250 and 500 kHz, from an estimate at T = 2^15 and
at the estimate's channel or 80 MHz away, is within 0.82 % of DEVIATION
(model, every corner, CI run of 16fa9f1), with the fraction taken at its
ideal value. The dithered half step on transistors (see above) was 0.036 of
a step above its ideal value, about 1 kHz at typical.

At each data edge the integer code changes by up to 2 · DEV_CODE / 32, and
when the channel sits at the 127 to 128 carry the bits switch at different
times. The carry step from 118 to 138 and back costs at most 4.08 degrees of
phase against an ideal step (transistors, slow, fine bank extracted, CI run
of 16fa9f1).

Electrical characteristics
--------------------------

The table below comes from spec/values.csv of the CI run of commit 16fa9f1 on a
clean clone, at the corners tt (tt, 1.8 V, 27 C), slow (ss, 1.7 V, 85 C,
resistors and capacitors high), cold (ss, 1.7 V, -10 C, resistors and
capacitors high) and fast (ff, 1.9 V, -10 C, resistors and capacitors low).
Min and max are over the corners, Typ is at tt, and Mismatch gives the range
over the fixed-seed mismatch samples where they were run. In the Netlist
column, "extracted" is the fine bank's extracted layout alone, "fine bank
extracted" is the whole circuit with that layout and every other block on its
schematic with estimated wire loads, "schematic" means that no drawn block
takes part, and "model" is the Python model fed by block runs on that same
netlist. The phase noise is a Leeson estimate from a ``.noise`` run at the
operating point, because ngspice has no periodic noise analysis.

.. include:: characteristics.rst

The start-up, counter and sequence benches take time steps of up to 20 ps, and
the trapezoidal rule then runs the simulated tank about 0.6 % slow. Their
counts and DIV16 are judged against the frequency of the same run, but the
fine range inside the sequence's masks, a difference of two frequencies,
reads about 2 % low. The band, tuning, fine and model benches keep steps of at
most 5 ps or are small-signal runs.

The model bench of the CI run of commit 5e71ccb gives these figures at the
estimation code of each corner (``spec/model/CORNER/command.log``).

======  ===========  =========  =========  =======  ==========  ======  ======  =====  =====  ==========
Corner  MSB, LSB     Frequency  True step  DELTA_N  Estimated   Error   Noise   Q      Swing  At 1 MHz
                     (GHz)      (kHz)               step (kHz)  (%)     factor         (V)    (dBc/Hz)
======  ===========  =========  =========  =======  ==========  ======  ======  =====  =====  ==========
tt      13, 0        2.4404     28.99      377      28.88       -0.39   8.80    8.50   1.26   -120.0
slow    14, 31       2.4408     38.15      497      38.07       -0.23   7.87    8.40   1.26   -119.7
cold    15, 5        2.4395     37.91      496      37.99       +0.21   8.29    8.53   1.32   -121.2
fast    9, 17        2.4397     21.53      280      21.45       -0.41   10.01   8.63   1.24   -120.0
======  ===========  =========  =========  =======  ==========  ======  ======  =====  =====  ==========

The estimation code is the one the model bench picks with FINE = 128 inside
2.40 to 2.48 GHz. DELTA_N is taken at the worst divider phase at the mask's
start with T = 2^15, and the true step is (f(255) - f(0)) / 255 at that code
from the model's frequencies. Q is the tank's loaded Q, and the swing is the
differential peak from the model bench's transients at that frequency.

The model's frequencies hold with 30 fF of PA load a side, the load of the
whole-circuit transients that it is calibrated on and compared with. A lighter
load runs the tank higher than the model.

Typical curves
--------------

Every plot below is made by ``tools/plots.py`` from the CI run of commit 5e71ccb
(``python3 tools/plots.py build/signoff/dco --label ...``). The first gives the
model's frequency over the coarse code at every corner, with the transistors'
frequency at the model bench's six codes as circles. The shaded band is 2.40 to
2.48 GHz.

.. image:: frequency.png

Each of the 255 fine steps from the extracted array's capacitance at 2.44 GHz,
at every corner and in 30 mismatch samples at typical. The slow and cold steps
lie on top of each other near 38 kHz.

.. image:: fine_steps.png

The tank swing and DIV16 after EN rises at 10 ns, at typical, with the fine
bank extracted:

.. image:: startup.png

The Leeson estimate against offset at the estimation code of each corner. It
holds only the 1/f^2 region of the core's white noise, so below about 100 kHz
the true phase noise will be higher.

.. image:: phase_noise.png

Fine bank layout
----------------

The fine bank is the one block drawn so far. It is built from
``layout/fine_bank.tcl`` by ``make layout`` and signed off on its own with
``signoff run signoff/fine_bank.toml``, which checks DRC with the kit's
KLayout deck and Magic's full rules, LVS against the schematic, and every fine
step on the extracted array. Every bench of the dco configuration that holds
the fine bank simulates that extracted array.

Every unit is the same 9 x 9 um cell. The 5 x 5 um shunt MIM sits on metal3
and metal4 above the 4 x 2 um gate device and the 40 kohm resistor, which is
folded in six fingers by the kit's generator. The 1 x 1 um series MIM sits on
the cell's top edge, and its top plate joins the tank rail there. Each side's
255 units and one dummy fill a 16 x 16 grid. The active rows are placed in
pairs about a shared VSS edge, a P row facing an N row, and both rows of a
pair hold the same bits in the same columns. Each unit's drain strap runs down
to that edge and joins the facing unit's, so the RF currents of the two sides
close across a few microns of metal1 and not along the line tracks. The rails
lie between the pairs, one side each, and the rows run P N N P P N N P, which
keeps both sides' centroids on the centre of the array. Every bit's units are
placed in pairs that are point-symmetric about that centre, except bit 0,
whose single unit sits next to the centre with a dummy opposite. A ring of
dummy units surrounds the array, and the devices of a dummy are tied to VSS.

The lines and VDD run on metal2 along each row to metal3 spines on the left
edge, and no tank metal crosses them. The 1.2 um metal4 rails run to two
metal5 spines on the right edge, each 6 um wide, 10 um apart and over its own
rails' ends. Every port is labelled on its spine.

============  =======  ==================================
Port          Layer    Place
============  =======  ==================================
LINE[7:0]     metal3   Left edge, LINE[7] outermost
VDD, VSS      metal3   Left edge, next to the array
OUTN          metal5   Right edge, next to the array
OUTP          metal5   Right edge, outside OUTN
============  =======  ==================================

The array is signed off with its wire resistance (``parasitics = "rc"``). The
whole-circuit benches of the dco configuration take its capacitance-only
extraction instead, because the RC netlist makes their transients five or more
times slower, and they hold the array's loss at its row's bound of 60 uS across
the spines. The figures below come from ``signoff run
signoff/fine_bank.toml`` in the CI run of commit 5e71ccb, on the RC extraction
at every corner. The loss is the real part of the array's differential
admittance at the all-zero code and 1.98 GHz, where the tank's loss is
highest.

=====================================  ==============================  ==============
Figure                                 Value                           Limit
=====================================  ==============================  ==============
Fine steps at tt                       28.1 to 29.6 kHz                10 to 60 kHz
Fine steps at slow                     37.1 to 38.8 kHz                10 to 60 kHz
Fine steps at cold                     37.3 to 39.0 kHz                10 to 60 kHz
Fine steps at fast                     20.8 to 22.1 kHz                10 to 60 kHz
Array loss at tt, slow, cold, fast     32.9, 48.1, 48.2, 22.5 uS       at most 60 uS
c_diff at codes 0 and 255 at slow      568.7 and 560.1 fF
Area                                   59,719 um2 (195.0 x 306.25 um)
=====================================  ==============================  ==============

Before the rows were paired across their VSS edge, each row held one side,
and with resistance extracted the 127 to 128 step ran -262 kHz at tt while the
rails lost up to 182 uS. The design notes give both drawings' carries.

.. image:: fine_bank_layout.png

Limitations
-----------

- Only the fine bank is drawn. The core, the MSB and LSB banks, the buffer and
  the divider are simulated from their schematics with estimated wire loads,
  so the band, start-up and power figures will move once they are drawn.
- The phase noise is an estimate (see above).
- The logic draws about 3.3 mW at typical, 1.84 mW of it in the clock tree
  and 1.44 mW inside the flops. About 450 of the flops belong to the deviation
  divider, which is idle but for about 100 REF cycles after each estimate, and
  their clock is not gated yet.
- DITHER's own settling row is not met (see Fractional fine steps).
- At ff_hot (ff, 1.7 V, 85 C, resistors and capacitors high) the all-ones
  code runs at 2.4545 GHz, 1.0 % under the 2.48 GHz that the band must reach
  (``signoff sim signoff/dco.toml band --corner ff_hot`` on commit 9f0ab38,
  transistors, fine bank extracted, rest on the schematic), so 2.455 to
  2.48 GHz cannot be reached there.
- After EN rises, the off MSB plates exceed the kit's 1.95 V limit at a
  1.9 V supply until they settle to VMID; the table gives the settled peak.
- At cold, about 0.2 % of parts can count 1 to 3 DIV16 edges in 40 ns with a
  stopped tank, from a screen of 3000 operating points of the divider. That is
  far below the count floor, so such an estimation still ends in EST_ERROR.
