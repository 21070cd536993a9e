mustune-dco datasheet
=====================

mustune-dco is a 2.4 GHz LC digitally controlled oscillator in SKY130 for the
FSK transmitter of a low-power radio. A complementary cross-coupled core drives
a tank of an external-to-core 4.0 nH coil and three capacitor banks. A 4-bit
MSB bank and a 5-bit LSB bank of switched MIM pairs set the channel, and an
8-bit fine bank of identical MOS-gate units sets the data deviation. The IP
measures its own fine step, so that you can set the fine code for a given
deviation without a loop.

Ports
-----

==================  =========  ===============================================================
Port                Direction  Description
==================  =========  ===============================================================
VDD, VSS            supply     1.7 to 1.9 V, one supply for analog and logic
EN                  input      Enables the core's tail current
IBIAS               input      25 uA drawn out of the pin by the chip's bias generator
OUTP, OUTN          output     Tank nodes, to a PA driver of at most 30 fF a side
MSB<3:0>            input      Coarse bank, 16 LSB steps each
LSB<4:0>            input      Medium bank
FINE_IN<7:0>        input      Fine code when no estimation runs
REF                 input      40 MHz reference clock
RST_N               input      Asynchronous reset of the logic, active low
START               input      A rising edge starts one estimation, or restarts one under way
MASK_CYCLES<15:0>   input      Mask length T in REF cycles, 1 to 32768
DELTA_N<17:0>       output     Signed count difference N_max - N_min of the last estimation
GAIN_LOCK           output     The last estimation completed with plausible counts
EST_ERROR           output     The last estimation failed
DIV16               output     Divided clock
==================  =========  ===============================================================

Every code raises the frequency as it rises.

Frequency control
-----------------

The frequency is set by MSB, LSB and FINE together. The figures in this
section come from the tuning, fine and settle benches of the CI run of commit
cef3eca, with the fine bank's extracted layout and the other blocks on their
schematics with estimated wire loads. An MSB step is about 44 MHz, an LSB step
at most 3.8 MHz and a fine step about 29 kHz at typical, so each bank's step
lies within the range of the banks below it. The fine range is 255 steps,
7.4 MHz at typical and 5.4 to 9.8 MHz over the capacitor corners.

A fine unit couples a 1 x 1 um MIM from the tank to its own gate node, which
is held near VDD by a 40 kohm resistor and carries a 53 fF shunt MIM. The
gate's nfet has its source and drain on the bit's line. A line at 0 V inverts
the channel and a line at VDD only depletes it, so the unit's capacitance, and
the frequency, moves by one step. A line driver inside the IP drives each line.
Bit 7 settles on the bank's capacitance with a time constant of about 1.3 ns
at typical (t99 over ln 100), within the 10 ns budget that 1 Mb/s direct modulation needs.

Gain estimation
---------------

After a rising edge of START (synchronised to REF), the logic clears both
flags, captures MASK_CYCLES, and then:

1. Drives FINE all high and waits SETTLE REF cycles (8 in the product, 4 in
   the transistor testbenches).
2. Opens the counter for exactly T REF cycles, waits 3 more, and takes the
   count as N_max.
3. Drives FINE all low, waits SETTLE cycles, counts for T cycles, waits 3, and
   takes N_min.
4. Sets DELTA_N = N_max - N_min and raises exactly one of GAIN_LOCK and
   EST_ERROR. FINE then follows FINE_IN again.

The estimated mean fine step is 16·DELTA_N/(255·T/40 MHz). An estimation takes
2·(SETTLE + T + 3) REF cycles plus the START synchroniser. With T = 2^15 that
is about 1.6 ms.

EST_ERROR rises when T is 0 or above 2^15, when the counter overflows, when
either count lies outside T·[1.9, 3.0] GHz / 640 MHz, or when T is at least
2^12 and DELTA_N is not positive. Every wait is counted in REF cycles, so a
stopped oscillator cannot hang the sequence. A short mask is legal, but DELTA_N
then carries about one count of quantisation, and an estimate within 3 % of
the mean step needs T of at least 2^14.

Note that the flags of the previous estimation stay valid for 2 to 3 REF
cycles after START rises. Hold START high and low for at least 2 REF cycles
each, and wait for both flags to be low before you wait for the result. A
START held high through reset starts nothing, and so does a START that stays
high after an estimation.

Results
-------

The figures below come from the CI run of commit cef3eca at the corners tt
(1.8 V, 27 C), slow (ss, 1.7 V, 85 C, res and cap high), cold (ss, 1.7 V, -10
C, res and cap high) and fast (ff, 1.9 V, -10 C, res and cap low). Where the
last column says "extracted", the bench holds the fine bank's extracted layout
and the other blocks' schematics with estimated wire loads. Where it says
"schematic", no drawn block takes part. In that run the sequence bench was
stopped by signoff's 30-minute limit on a run. Its figures come from
``signoff sim signoff/dco.toml sequence --corner tt`` on commit 9ef85ef, which
gives that run an hour. The model's and the divider's later figures are in
the README, from single bench runs, not from a whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 36 18 18 16 12

   * - Figure
     - Worst
     - Where
     - Limit
     - Netlist
   * - Frequency at the all-zero code
     - 2.240 GHz
     - fast
     - 2.40 GHz max
     - extracted
   * - Frequency at the all-ones code
     - 2.619 GHz
     - slow
     - 2.48 GHz min
     - extracted
   * - Fine step, smallest
     - 21.1 kHz
     - fast
     - 10 kHz min
     - extracted
   * - Fine step, largest
     - 39.4 kHz
     - cold
     - 60 kHz max
     - extracted
   * - Fine step over 30 mismatch samples
     - 22.5 to 33.9 kHz
     - tt
     - 10 to 60 kHz
     - extracted
   * - Largest LSB step over the fine range
     - 0.57
     - fast
     - 1 max
     - extracted
   * - Largest MSB step over LSB and fine
     - 0.58
     - fast
     - 1 max
     - extracted
   * - Start-up to 80 % amplitude
     - 57.1 ns
     - slow
     - 200 ns max
     - extracted
   * - DIV16 at the right rate after EN
     - 59.7 ns
     - slow
     - 200 ns max
     - extracted
   * - Negative conductance over tank loss
     - 2.13
     - slow, 30 samples
     - 2 min
     - extracted
   * - Buffer bias loop phase margin
     - 67.1 deg
     - cold
     - 45 deg min
     - schematic
   * - Counter against the model count
     - 0
     - every corner
     - 1 max
     - extracted
   * - Supply power
     - 3.51 mW
     - tt
     - 5 mW max
     - extracted
   * - Both counts of the sequence against the model
     - 0 (15 and 15)
     - tt, 9ef85ef
     - 1 max
     - extracted
   * - Fine range in the estimation sequence
     - 6.77 MHz
     - tt, 9ef85ef
     - 2.55 to 15.3 MHz
     - extracted
   * - Bit 7 settling time constant
     - 1.78 ns
     - slow
     - 10 ns max
     - extracted
   * - DIV16 edges with no tank swing
     - 0
     - every corner
     - 0 max
     - schematic
   * - DIV16 edges with no tank swing, 30 samples
     - 7 (missed)
     - cold, sample 21
     - 0 max
     - schematic

The last row is from the run on cef3eca. Since then each divider stage has a
weak pull-up, and the divider bench gave no edge with no tank swing in 30
samples at tt and at cold. About 0.2 % of parts at cold can still count 1 to
3 edges in 40 ns with a stopped tank (a screen of 3000 operating points), a
rate far below the count floor, so such an estimation ends in EST_ERROR.

Fine bank layout
----------------

The fine bank is the one block drawn so far. It is built from
``layout/fine_bank.tcl`` by ``make layout`` and signed off on its own with
``signoff run signoff/fine_bank.toml``, which checks DRC with the kit's
KLayout deck and Magic's full rules, LVS against the schematic, and every fine
step on the extracted array. The whole-circuit figures under Results still
come from the schematic.

Every unit is the same 9 x 9 um cell. The 5 x 5 um shunt MIM sits on metal3
and metal4 above the 4 x 2 um gate device and the 40 kohm resistor, which is
folded in six fingers by the kit's generator. The 1 x 1 um series MIM sits on
the cell's top edge, and its top plate joins the tank rail there. Each side's
255 units and one dummy fill a 16 x 16 grid. The active rows are placed in
pairs, the upper row of a pair mirrored, so that both rows share one 0.3 um
metal4 rail on their common edge. The pairs run P N N P P N N P and so on,
which gives each side eight rails and keeps both sides' centroids on the
centre of the array. Every bit's units are placed in pairs that are
point-symmetric about that centre, except bit 0, whose single unit sits next
to the centre with a dummy opposite. A ring of dummy units surrounds the
array. The devices of a dummy are tied to VSS. A dummy in the side columns
keeps its series MIM's plates on the row's rail without a capm, so every
active unit has the same neighbours, while the dummy rows face the array
with their VSS edge and carry no rail. A VSS metal4 strip runs along the VSS
edge of every row.

The lines and VDD run on metal2 along each row to metal3 spines on the left
edge, and no tank metal crosses them. The rails run to two spines on the
right edge: OUTP's on metal4, and OUTN's on metal5 over the ends of its own
rails, which it takes up through a via4 each. Every port is labelled on its
spine.

============  =======  ==================================
Port          Layer    Place
============  =======  ==================================
LINE[7:0]     metal3   Left edge, LINE[7] outermost
VDD, VSS      metal3   Left edge, next to the array
OUTN          metal5   Right edge, next to the array
OUTP          metal4   Right edge, outside OUTN
============  =======  ==================================

The figures below come from ``signoff run signoff/fine_bank.toml -j 1`` of
commit bfb2e42, on the extracted array (capacitance only) at every corner. The
run passed, and took 6.0 minutes of wall time with one simulation at a time
(3.4 minutes with ``-j 2`` on the commit before), of which the extraction for
LVS and for simulation took about 10 s each. The tank loads are read from the
netlist of ``signoff extract signoff/fine_bank.toml fine_bank``. The extracted
step is about 10 % above the schematic's 26 kHz at typical, because the series
MIM's top plate and the rail couple 0.38 fF onto each gate node. The extracted
netlist holds 6,644 capacitors.

=====================================  ==============================  ==============
Figure                                 Value                           Limit
=====================================  ==============================  ==============
Fine steps at tt                       28.6 to 29.8 kHz                10 to 60 kHz
Fine steps at slow                     37.8 to 39.1 kHz                10 to 60 kHz
Fine steps at cold                     38.0 to 39.4 kHz                10 to 60 kHz
Fine steps at fast                     21.1 to 22.1 kHz                10 to 60 kHz
Fine range at tt                       7.37 MHz
c_diff at code 255 at slow             530.4 fF (schematic 420.9 fF)
Area                                   55,233 um2 (180.5 x 306.0 um)
Tank wiring to VSS, VDD, lines         121 fF on OUTP, 123 fF on OUTN
OUTP to OUTN                           2.9 fF
=====================================  ==============================  ==============

``signoff sim signoff/dco.toml fine --corner slow`` on commit bfb2e42 gave the
same ``c_diff`` of 530.4 fF, and its 30 mismatch samples at slow gave steps
from 30.2 to 44.6 kHz. The band was run on commit 1909d81, whose array gave
532.7 fF: ``signoff sim signoff/dco.toml band --corner slow`` put the all-ones
code at 2.616 GHz against the 2.48 GHz limit, and the all-zero code at 1.967
GHz. Note that the fine bench reads the current of OUTP alone, so ``c_diff``
holds OUTP's wiring, which the layout keeps equal to OUTN's.

.. image:: fine_bank_layout.png

Plots
-----

The two plots below come from the CI run of commit cef3eca at typical, with
the fine bank extracted (``python3 tools/plots.py build/signoff/dco``). The
first gives each of the 255 fine steps, and the second the tank swing and
DIV16 after EN rises at 10 ns.

.. image:: fine_steps.png

.. image:: startup.png
