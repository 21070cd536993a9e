Design notes
============

These notes keep each design failure met while the first cut was built, with
its cause and its fix, and the block runs that set a size. Figures come from
the schematic (estimated wire loads), run with ``signoff sim`` at the corner
named.

Fine unit at both line levels
-----------------------------

Before the array was sized, one unit was simulated alone (bench ``fine_unit``,
AC at 2.44 GHz, 1 x 1 um series MIM, 5 x 5 um shunt MIM, 4 x 2 um nfet_01v8,
40 kohm bias). The capacitance seen from the tank node is the per-side value,
and the step is taken against the 1.064 pF tank at 2.44 GHz.

======  ==================  ==================  ===========  ===========
Corner  Line at 0 V (fF)    Line at VDD (fF)    Change (aF)  Step (kHz)
======  ==================  ==================  ===========  ===========
tt      2.5869              2.5415              45.4         26.0
slow    3.3639              3.3009              63.0         36.1
cold    3.3642              3.3009              63.3         36.3
fast    1.9463              1.9152              31.1         17.9
======  ==================  ==================  ===========  ===========

Without the shunt MIM the gate depletes to about 13 fF against 63 fF inverted,
and the unit moves the series capacitance by several times as much. With the
53 fF shunt both states stay far above the 2.6 fF series MIM, so the step sits
near 26 kHz at typical and inside 10 to 60 kHz at every corner.

Failures and fixes
------------------

Core pairs out of headroom
   With nfet_01v8 and pfet_01v8 pairs at L = 0.15 um (24 and 60 um wide), the
   gate-source voltages at 0.875 mA per device added up to 1.83 V at typical.
   The PMOS mirror tail then sat at 0.09 V and the core drew 1 mA instead of
   1.75 mA. At cold the sum was 1.85 V against a 1.7 V supply. The pairs were
   moved to the low-threshold devices (nfet_01v8_lvt 48 um at L = 0.15 um,
   pfet_01v8_lvt 120 um at the kit's smallest length of 0.35 um), which leaves
   the tail 0.49 V at typical and 0.22 V at cold. The tail was doubled to 784
   um to lower its saturation voltage.

Tail gate stalled after enable
   The enable pass device was a lone pfet_01v8 with its gate at 0 V. It cannot
   pull the tail gate below its own threshold, while the mirror wants the gate
   at 0.55 V at cold. The operating point hid this, because it converged
   through leakage. A transient from EN stalled the gate at 0.95 V at cold
   (29 uA from the supply). An nfet_01v8 driven by EN now sits in parallel, so
   the switch is a transmission gate. The start-up bench begins with EN low.

Bank plates above the oxide limit
   An off MSB or LSB unit had its plates pulled to VDD, and the tank swing
   rides on top. At fast (1.9 V) the plates reached 2.5 V with the switch gate
   at 0 V, against the kit's 1.95 V limit for nfet_01v8. The plate bias
   inverters now run from VMID, a 200 kohm res_high_po divider at 0.65 VDD
   with a 200 fF MIM, so an off unit's plates swing between about 0.6 and
   1.85 V. The on state is unchanged.

Line driver written as SPICE
   The first line driver was a hand-written SPICE subcircuit. Leaf cells are
   xschem schematics netlisted by the build, so it was redrawn in xschem with
   the same 32 devices and compared device by device.

Kick from .ic
   An initial condition on the tank nodes made ngspice stop with "timestep
   too small" at 69 ps. A 2 mA, 100 ps current pulse across the tank now
   starts the frequency transients.

LSB steps at the carries
   Each bit of the LSB bank shares one bias resistor pair and its bottom-plate
   parasitics, whatever its size, so the small bits step less than their share
   and the largest step lands at a carry. At typical the largest LSB step is
   3.9 MHz against a mean of 2.55 MHz. It is 0.58 of the fine range, inside
   the limit of 1. Per-unit bias would even this out at the cost of area.

Weak divider clock at cold
   With 1 and 2 um first inverters in the buffer, CLK reached only 1.18 V of
   1.7 V at cold, 2.9 GHz and 0.3 V of tank swing (duty 0.39). The first
   inverters were doubled to 2 and 4 um, which gave a rail-to-rail CLK on a
   bench without the clock wire and raised the phase margin at cold from 59
   to 70 degrees. The divider at the band top below gives CLK with the wire.

DIV16 running free without a tank swing
   The first CI run's start-up plot showed DIV16 toggling near 140 MHz before
   the tank had started. Both buffer inverters had the same trip point, so with
   no swing CLK rested near mid-rail, and the TSPC stages then run as a ring.
   A stopped oscillator would thus count like a tank at 2.2 GHz, inside the
   logic's plausibility range. The second inverter is now skewed (pfet 2 um,
   nfet 2.5 um), so CLK rests at 0.22 V at typical and the divider holds. The
   first skew tried (1.5 and 3 um) stopped the divider at cold, 2.9 GHz and
   0.3 V of swing. The own row divider_rest now counts DIV16 edges with no
   swing. The rest level sits 50 mV above the second inverter's trip point
   at typical and 24 mV at cold, and its spread over mismatch is given below
   under the divider at rest.

Co-simulation hang on a wide output
   A 48-bit output port of the co-simulation top hung ngspice when the count
   first changed. ivlng holds a port in one 32-bit word, and its mask overflows
   above 32 bits. The output is now two ports (bits 47 to 32 and 31 to 0) with
   the same A-device order.

Settling read from the demodulated capacitance
   With the trapezoidal method the demodulated bank capacitance rippled by
   about 1 % of bit 7's step, the same as the settling band, and a window that
   reached across the next edge read the whole gap as unsettled. The settling
   bench now uses Gear integration, averages three probe periods and keeps
   those periods clear of the next edge.

No estimation in the whole-circuit benches
   The first whole-circuit runs never opened a mask. RST_N started low, and
   the co-simulated logic takes its reset only on a falling edge, so it stayed
   unknown. With RST_N pulsed, START then rose before the logic's synchronised
   reset release, and the preset START synchroniser took it for a START held
   through reset, as designed. The benches now pulse RST_N low at 1 ns and
   raise START at 85 ns. The logic testbench was ngspice-free and never met
   either case.

Columns that shared a name with a digital node
   wrdata refused to write the counter's table, because the analog copies of
   the count bits had the names of the logic's digital nodes. The digital
   nodes now carry a ``d_`` prefix. A table written with ten digits also held
   repeated time points near source breakpoints, which the reader refuses, so
   the benches write fifteen.

Mask edges read 1 ns late
   The first sequence run counted 15 in its second mask where the model gave
   16. d_cosim delays every output by 1 ns unless told otherwise, so the mask
   that the testbench recorded trailed the one the counter's synchroniser saw,
   and a DIV16 edge in that nanosecond was placed on the wrong side. The logic
   model now has a 1 ps delay.

Start-up operating point
   The noise analysis of the start-up bench runs with EN high, and sizes the
   seeded noise at the operating point of the enabled core. That operating
   point failed Newton, gmin stepping and source stepping at tt, cold and fast,
   and ngspice's transient fallback then ended at the disabled core. At tt the
   tail carried 14 fA, its gate sat at VDD and both tank nodes at 0.23 V. The
   enabled core has the tank nodes at 0.70 V and 1.57 mA in the tail, so the
   seeded noise was about three times too small. The cross-coupled pair was not
   the cause. The coil ties the tank nodes together at DC, and the deck without
   the divider converged at the first Newton iteration. With CLK at rest, only
   leakage sets the TSPC stages' dynamic nodes, which settle near mid-rail
   where the Jacobian is close to singular. A ``.nodeset`` of the symmetric
   point, or of the divider's storage nodes, did not help. The bench now sets
   ``rshunt`` to 10 Gohm, a noiseless conductance from every node to ground
   that defines those nodes and is below 1e-7 of the tank loss. The operating
   point then converges at every corner, by Newton or, at fast, by gmin
   stepping, and the bench prints it before the noise analysis.

   The figures below come from ``signoff sim signoff/dco.toml startup`` at each
   corner on the schematic. The tank nodes and the tail are the operating
   point that the bench prints. The last column is the input noise density
   that the old bench reached through the fallback, from the same deck with
   ``rshunt`` taken out and the device currents printed after the noise
   analysis. At slow the old deck converged without the fallback.

   ======  ==============  =========  ==============  ===========  ============  ==================
   Corner  Tank nodes (V)  Tail (V)   Noise (A/rtHz)  t80 (ns)     DIV16 (ns)    Old noise (A/rtHz)
   ======  ==============  =========  ==============  ===========  ============  ==================
   tt      0.704           1.308      3.10e-11        50.83        52.43         9.96e-12
   slow    0.731           1.351      3.25e-11        56.68        57.95         3.25e-11
   cold    0.763           1.488      2.85e-11        53.18        55.69         1.00e-11
   fast    0.662           1.226      3.06e-11        49.30        54.38         8.48e-12
   ======  ==============  =========  ==============  ===========  ============  ==================

   At tt the old bench gave 50.86 ns to 80 % amplitude and 55.59 ns for DIV16.
   Three times the noise moved the tank's start by 0.03 ns, so the start-up
   figure is set by the disturbance at the EN edge far more than by the seeded
   noise. The gm bench meets the same divider, and in 3 of its 30 samples at
   slow its operating point needs gmin stepping, never the fallback.

Negative conductance at one band end
   The row negative_gm is stated for the worse band end, but the gm bench
   measured the all-zero code alone. The bench now drives every bank bit from
   one source and sweeps the same mismatch sample twice, with the code all low
   and all high. The sweep runs from 1.5 to 4.5 GHz, because the all-ones
   small-signal resonance lies between 2.84 GHz at slow and 3.27 GHz at fast,
   from two samples run at each of the other corners. ``ratio`` is the lower of
   ``ratio_low`` and ``ratio_high``, and each end's conductances and frequency
   are printed under their own names. A failed ``meas`` keeps the old value of
   its name, so the bench counts the zero crossings of the susceptance first
   and stops with exit status 1 when a band end has not exactly one. A copy of
   the deck with the sweep cut at 2.5 GHz stopped there with "the high band end
   has 0 susceptance zero crossings".

   ``signoff sim signoff/dco.toml gm --corner slow --samples 30`` gave the
   figures below on the schematic. Sample 15 is the worst at both ends.

   ========  ===========  ===============  ================  ===============
   Code      Ratio        Core (mS)        Tank loss (mS)    Frequency (GHz)
   ========  ===========  ===============  ================  ===============
   all 0     2.240 (min)  -6.05 to -6.72   2.70 to 2.71      2.024 to 2.028
   all 1     4.771 (min)  -6.05 to -6.71   1.27 to 1.28      2.840 to 2.849
   ========  ===========  ===============  ================  ===============

   The coil's loss falls with frequency, so the all-zero code remains the
   worse end, as the plan assumed.

Divider at rest over mismatch
   The row divider_rest ran at each corner without mismatch, while the rest
   level of CLK depends on the offset between the two buffer inverters. A row
   with samples runs only at its own corners, so the corner runs stay in
   divider_rest and the own row divider_rest_mismatch counts DIV16 edges with
   1 uV of swing in 30 samples at tt and at cold, where the offset is
   smallest. The divider bench now also prints ``clk_peak_v``, the highest CLK
   level after 20 ns, which with no swing is the rest level.

   ``signoff sim signoff/dco.toml divider`` gave the figures below on the
   schematic. The offset is the first inverter's trip point less the second
   one's, from a DC sweep of the two inverters alone without mismatch.

   ======  ===========  ===================  ================  ================
   Corner  Offset (mV)  Rest, nominal (V)    Rest, 30 samples  Edges, 30 samples
   ======  ===========  ===================  ================  ================
   tt      50           0.22                 0.10 to 0.46 V    0 in every one
   slow    47           0.16                 not run           not run
   cold    24           0.40                 0.11 to 0.70 V    7 in sample 21
   fast    63           0.22                 not run           not run
   ======  ===========  ===================  ================  ================

   In a scratch run of the divider alone at tt, with CLK held by a DC source
   through 2 kohm, DIV16 stayed still at 0.84 V and ran free at 0.86 V. At
   cold, sample 21 ran free with CLK no higher than 0.52 V, while sample 17
   rested at 0.70 V and held, so the divider's own mismatch decides as much as
   the buffer's. The size comments of the second inverter gave the first skew
   tried (1.5 and 3 um) and now give the drawn 2 and 2.5 um. At cold, 2.9 GHz
   and 0.3 V of swing, CLK reaches 1.43 V of 1.7 V without the clock wire,
   not the full rail that the first inverter's comment claimed.

   The cause lies in the divider as much as in the buffer. With a static
   clock every TSPC stage leaves one node held only by leakage, and where that
   node settles near the next stage's trip point the later stages run as a
   ring. The divider alone was run with CLK held by a DC source through 2
   kohm, 30 samples at each level, counting DIV16 edges from 20 to 60 ns
   (scratch runs of the divider leaf on the schematic).

   ======  ========================================  ==============================================
   Corner  CLK levels run (V)                        Samples that counted
   ======  ========================================  ==============================================
   tt      0 to 0.3, 0.9 to 1.3, 1.6, 1.8            1 at 0.2 V, every one from 0.9 to 1.2 V
   slow    1.1 to 1.3                                30 at 1.1 V, 4 at 1.2 V
   cold    0 to 0.5, 0.7 to 1.3, 1.5, 1.7            3 at 0 V, 6 at 0.1 V, 1 at 0.2 V, 14 at 0.8 V,
                                                     27 at 0.9 V, 11 at 1.0 V
   fast    1.3 to 1.6                                30 at 1.3 V, 8 at 1.4 V
   ======  ========================================  ==============================================

   With CLK at 0 V the first stage's output floats, and at cold it rests at
   0.86 to 0.89 V in every sample, which puts the second stage's clock near
   mid-rail. A CLK held at ground therefore cannot keep the divider still at
   cold, and a CLK held at VDD moves the floating node one stage on, where it
   lands near a trip point less often but still does.

   The first attempts were made on the buffer, each run with the divider bench
   at cold, 30 samples and 1 uV of swing. None cleared the row, and none is in
   the drawn buffer, which is still the first skewed one (first inverters 4
   and 2 um, second inverter 2 and 2.5 um). The last two changed the plan's
   buffer more widely (6 x 6 um coupling MIMs, 12.9 fF of tank load a side
   instead of 8.7 fF) without clearing the row, and would have left the
   planted fault buffer_unskewed uncaught.

   ======================================================  =============================================
   Change to the drawn buffer                              Result at cold, 30 samples
   ======================================================  =============================================
   Second-inverter nfet 3 um                               3 of 30 samples counted
   Second-inverter nfet 3.5 um                             no division at 2.9 GHz and 0.3 V of swing
   2 Mohm from the first gate node to VSS                  gate swing at 2.9 GHz fell from 0.51 to
                                                           0.32 V peak to peak through the resistor's
                                                           capacitance, no division
   First inverters 6 and 3 um, 6 x 6 um MIMs, feedback     CLK rests at 12 to 39 mV, 4 of 30 samples
   split in two 100 kohm halves, 1 Mohm from the tap to    counted up to 2 edges (first stage floating)
   VSS (CLK rests low)
   Same with 600 kohm from the tap to VDD and a 2 and 1    CLK rests at 1.69 to 1.70 V, 1 of 30
   um second inverter (CLK rests high)                     samples counted 2 edges (second stage)
   ======================================================  =============================================

   The fix is in tspc_div16. Each stage's output q has a weak pfet_01v8 from
   VDD with its gate at VSS (MP16, MP26, MP36 and MP46). With its clock low, q
   is the only node of a TSPC stage that no device drives, so the pull-up
   gives it a rest level at VDD. The next clock then rests at 0 V, every
   later stage also rests in its clock-low phase with a, b and q held, and
   DIV16 rests low. The divider thus has one rest state as long as CLK rests
   below its hold limit, about 0.74 V at cold and 0.72 V at fast. A screen of
   the buffer's rest level over 3000 operating points at cold gave a mean of
   0.41 V and a standard deviation of 0.13 V, with 24 seeds at or above 0.74 V.
   Six of the nine highest seeds counted 1 to 3 DIV16 edges in 40 ns at rest,
   about 0.2 % of parts, which a 30-sample row cannot see. Such a rate lies far
   below the estimator's count floor, so those parts end in EST_ERROR. A lower
   rest level needs a change of the buffer's first-inverter ratio, which has
   not been made.

   MP16 must also beat MN14 when CLK rests partly on. At cold, with q1 at
   mid-rail, the MN14 and MN15 stack draws 0.06 uA with CLK at 0.6 V and
   0.70 uA at 0.7 V, while the 0.42/2 um pull-up gives 4.0 uA (8.1 uA at
   fast). In operation a pull-up only has to leave a low q below the next
   inverter's trip point for half a period of its stage clock. Each later
   stage has twice the hold time, so its pull-up is twice as long (4, 8 and
   16 um). No device was added on CLK, so the tank load is unchanged.

   Two changes were tried in the divider, each run with the divider bench at
   cold, 30 samples and 1 uV of swing.

   ======================================================  =============================================
   Change to tspc_div16                                    Result at cold, 30 samples
   ======================================================  =============================================
   Keepers in every stage: a 0.42/0.5 um inverter from     1 edge in sample 25, where the operating
   the next clock back to q, a 0.42/0.5 um pfet on b       point left q4 at 0.88 V, the metastable point
   gated by q, and a 0.42/0.5 um nfet from b to x gated    of its keeper loop, until 31 ns. Samples 7,
   by q                                                    15, 19 and 29 drew 9 to 21 uW at rest
   Pull-up on every q (drawn)                              no edge in any sample, every q at 1.585 V or
                                                           more at the operating point
   ======================================================  =============================================

   A keeper makes each stage bistable, which gives it a metastable point that
   the operating point can land on. The simulator has no noise to move it off
   that point, and the stage clocks the next one when it resolves. The
   pull-ups leave a single rest state instead.

   The runs below were made with ``signoff sim signoff/dco.toml divider`` on
   the schematic with the pull-ups. The rest was run with ``--at swing=1e-6``
   and the ratio at 2.4 GHz and 0.4 V of swing. The power in brackets is the
   same run on the commit before, without the pull-ups.

   ======  ==============  ============================  ===========================
   Corner  Ratio, 2.4 GHz  Divider power, 2.4 GHz (mW)   DIV16 edges at rest
   ======  ==============  ============================  ===========================
   tt      16.000          0.148 (0.127)                 0 in each of 30 samples
   slow    16.000          0.133 (0.116)                 0 without mismatch
   cold    16.000          0.127 (0.111)                 0 in each of 30 samples
   fast    16.000          0.166 (0.139)                 0 without mismatch
   ======  ==============  ============================  ===========================

   At cold, 2.9 GHz and 0.3 V of swing the ratio was 16 in all 30 samples
   (``signoff sim signoff/dco.toml divider --corner cold --at fin=2.9e9 --at
   swing=0.3``, rerun on the merged commit: CLK peaks at 1.30 to 1.57 V, the
   divider draws 0.119 to 0.130 mW). That bench left out the 3 fF wire on
   CLK, and so did the figure of 3.05 GHz given here before as the divider's
   highest frequency at that swing. A review run of its own deck, which had
   the wire, read no division at 2.75 GHz and 2.9 GHz with 0.3 V. The bench
   now carries the wire, and the divider's reach is given under the divider
   at the band top below. The divider bench of the crossings configuration
   met divider_ratio and divider_rest at its five corners.

   The planted fault buffer_unskewed still applies. With it, divider_rest
   counts 5, 3, 0 and 9 edges at tt, slow, cold and fast, as it did without
   the pull-ups. At tt, slow and fast CLK then rests near mid-rail (0.87, 0.84
   and 0.91 V) and clocks the first stage, which no weak device can hold. At
   cold it rests at 0.78 V, where the divider holds with or without them.

   The counter and start-up benches were run at tt on this schematic and on
   the commit before, with the fine bank extracted (``signoff sim
   signoff/dco.toml counter --corner tt``, and the same for startup).

   ==================  =============  ===============
   Figure              Pull-ups       Without
   ==================  =============  ===============
   counter power_mw    3.530          3.509
   count_error         0              0
   startup t80_ns      51.30          51.43
   div16_ns            46.17          53.29
   ==================  =============  ===============

   A scratch copy of the start-up deck that also saved CLK and every q shows
   why div16_ns moved. While the buffer's bias settles after EN, CLK rises
   once from 0.2 to 1.8 V between 32 and 42 ns and stays high until 52 ns,
   before the tank swings. From the rest state every stage toggles on that
   edge, so DIV16 rises at 38 ns. It falls at 48 ns while CLK is still high,
   as q4 climbs from 0 to 1.3 V between 42 and 54 ns. The nodes a4 and b4
   were not saved, so that fall was not traced further. Without the
   pull-ups the same edge toggled q1 alone and DIV16 stayed low. The first
   regular DIV16 edge moved only from 57.34 to 56.67 ns, but its first
   period now lies within the start-up measure's 2 % tolerance. With CLK
   held at 0 to 0.6 V or at 1.5 to 1.8 V through 2 kohm (scratch runs of the
   divider alone at tt, no mismatch), DIV16 made no edge from 20 to 100 ns.

Control loops in the AC benches
   The first sweep of the fine bank stopped after one code: each AC analysis
   makes a new plot, and the loop counter defined in the operating point's
   plot vanished with it. The counters of the fine and tuning benches now live
   in the const plot, and each AC plot is destroyed after its value is
   printed. ``alterparam`` with an expression of another parameter failed, so
   the line levels are set with ``alter`` from the supply read at the
   operating point. The counter bench first read no power, because ``.save``
   had left out v(vdd).

Simulation cost
   A transient of the whole circuit costs about 20 ms of CPU a time point, most
   of it in the 510 fine-bank transistors. KLU gave no gain, because device
   evaluation, not the matrix, takes the time. Frequency transients use steps
   of at most 5 ps, and the counting and start-up benches 20 ps (see "Time
   points spent on breakpoints and a lowered trtol").

Stale unit cell in a rebuild
   A second run of the layout script in the same folder wrote an empty GDS
   with an I/O error. Magic reloaded the unit cells saved by the first run,
   whose generated resistor and nfet cells carry new random names in every
   run, so their children could not be found. The ``layout`` target now
   empties ``build/layout`` before it runs Magic.

Wide top plate next to a shield
   The first unit cell had a VSS metal4 strip along its lower edge, 0.34 um
   from the shunt MIM's top plate. Magic flagged met4.5b, because metal4 over
   3 um wide needs 0.4 um to other metal4. The strip was later removed for
   the tank load it added, as described below.

Tank rail coupling onto the gate nodes
   The extracted unit couples its gate node to its own tank by 0.64 fF, most
   of it between the tank rail and the series stub and the edges of the 5 x 5
   um top plate, and to the other side's rail in the row below by 0.26 fF.
   Both add to the series MIM's 2.6 fF, so the mean step at typical is 28.8
   kHz on the extracted array against 26.0 kHz on the schematic. The rail sits
   1.75 um from both top plates, and no VSS shield was kept between rows,
   because a shield 0.3 um from each rail added about 0.3 fF of tank load a
   unit. A rail moved 0.3 um towards the next row cut the net coupling by
   only 17 % and added 30 fF of tank load a side, so the rail stayed midway.
   The rails have since moved to the boundaries of row pairs, as described
   under the tank load of the drawn array.

Short steps at the carries into bit 5
   In the first extracted array the steps at tt ran from 22.6 to 30.5 kHz,
   with the five smallest at the carries into bit 5 and 6 (31, 63, 95, 159,
   223). The dummies' top plates were tied to VSS, so the first active column
   lacked the 0.07 fF that a neighbour's tank stub gives every other gate, and
   that column holds 4 of bit 5's 32 units a side. A dummy now keeps its
   plates and its stub on the row's rail but has no capm, and the dummy rows
   carry rails too. Every gate then sees the same couplings, and the steps at
   tt run from 28.1 to 29.0 kHz. In the array as now drawn, the dummy rows
   face the outer rails and carry no top plate.

Tank load of the drawn array
   Once the dco configuration simulated the extracted array, the all-ones
   code at slow ran at 2.417 GHz, below the 2.48 GHz limit, against 2.775 GHz
   on the schematic. The fine bench's ``c_diff`` at code 255 at slow was 707.5
   fF extracted against 420.9 fF on the schematic. Magic's side halo in the
   kit's technology file is 8 um, and each edge of a metal4 wire couples about
   37 aF/um to the substrate and 46 aF/um to metal2 below it, so the load came
   from the length of tank metal more than from its width. OUTP alone carried
   339 fF of wiring to VSS, VDD and the lines, 229 fF to the gate nodes, and
   every gate node coupled to the other side's rail.

   The array was changed in the steps below, in this order. Each ``c_diff``
   is at code 255 at slow, from a copy of the fine bench's slow deck cut to
   codes 0 and 255, run on the netlist of ``signoff extract
   signoff/fine_bank.toml fine_bank``. The last column is the mean coupling
   of a gate node to its own tank. The row pairs ran P P N N at first, and
   the ninth rail served the dummy rows.

   ===========================================================  ===========  =====================
   Change                                                       c_diff (fF)  Gate to own tank (fF)
   ===========================================================  ===========  =====================
   Drawn array before the changes                               707.5        0.637
   Row pairs about shared 0.3 um rails, tracks at 0.5 um pitch  613.3        0.551
   Series MIM against the rail, no stub over the tracks         556.5        0.375
   Ninth rail to OUTN, rails and spines cut to length           540.6        0.375
   VSS metal4 strip on each row's VSS edge                      540.5        0.375
   Source and drain straps with a via each, no metal1 join      539.5        0.376
   Both tank spines on the right, OUTN over OUTP on metal5      534.6        0.376
   OUTN's metal5 spine over its own rail ends                   532.7        0.376
   Eight rails a side, no rail for the dummy rows               532.7        0.376
   Line tracks 0.2 um wide at 0.46 um pitch                     530.4        0.379
   ===========================================================  ===========  =====================

   Pairing the rows removed the gate's 0.26 fF coupling to the other side's
   rail and half of the rail length. The stub from the series MIM up to the
   rail ran over the top line tracks and was the largest single term, so the
   MIM now sits against the rail, and its bottom plate keeps the 1.2 um that
   capm.2b asks from the mirrored row's. The mirrored rows first failed
   difftap.3 and li.3 where two substrate taps met on the VSS edge, so the tap
   now reaches the cell's edge and merges with its neighbour.

   The extracted netlist now holds 6,644 capacitors against 7,155 before.
   The gate nodes couple to other nodes than their own tank, own line and VSS
   in 5,048 of them against 5,559. Only the 510 couplings to the other side's
   rail went, because every gate node still reaches each line and VDD, where
   its metal3 feed crosses the tracks, and about four other gate nodes.

   The VSS metal4 strip did not lower the load. It cut the coupling between
   facing P and N gate nodes across the VSS edge from 0.70 to 0.11 fF, and
   the smallest step at tt rose from 27.2 to 27.7 kHz over this and the step
   before it, but every gate still coupled to as many nodes as before,
   because the halo reaches past the strip. Stepping OUTN's rails over the OUTP spine on metal5 removed OUTP's
   crossing of the line spines but raised the OUTP to OUTN coupling from 0.9
   to 6.8 fF, which counts in full in ``c_diff``. With the metal5 spine over
   OUTN's rail ends the OUTP rails cross it at 0.3 um wide, and the coupling
   fell to 2.9 fF.

   The last step left OUTP's load as it was, since the bench reads the
   current of OUTP, and cut OUTN's wiring from 158 to 128 fF, so both sides
   now carry the same load. A variant with the upper row rotated by 180
   degrees instead of mirrored cut the P to N gate coupling to 9 aF, but its
   resistors came within 0.4 um of the next row's taps (poly.9) and it was
   dropped.

   The steps at tt on the final array run from 28.6 to 29.8 kHz, a little
   wider than the 28.1 to 29.0 kHz before. With eight rails a side and the
   tracks at 0.5 um pitch they ran from 28.3 to 29.7 kHz. There, a unit of
   bits 5 to 7, which hold the units next to the dummy columns, moved up to
   0.08 % more capacitance than one of bits 1 to 4, and the carries multiply
   that. A copy of the tt deck run on that netlist with every gate-to-gate
   coupling taken out gave 27.5 to 28.9 kHz, with bits 5 to 7 low instead of
   high. Two effects of
   about the same size are therefore at work: the coupling between
   neighbouring gates in different states (0.46 fF a gate against 0.22 fF
   before, most of it between series MIM bottom plates that face each other
   across a rail), and the extra load to VSS of a gate next to a dummy. A VSS
   metal4 strip between the columns cut the gate coupling to 0.21 fF a gate
   but widened the steps at tt to 27.8 to 30.1 kHz, so it was not kept.

   With the final array in the dco configuration, ``signoff sim
   signoff/dco.toml band --corner slow`` at commit 1909d81 (``c_diff`` 532.7
   fF) put the all-ones code at 2.616 GHz, 5.5 % above the 2.48 GHz limit,
   and the all-zero code at 1.967 GHz. The cold corner was not run.

Whole-circuit benches started late
   The first cut's CI took 31.1 minutes, with the sequence run started 12
   minutes in. Listing the whole-circuit benches first in ``signoff/dco.toml``
   did not change that, because signoff submits its runs in the order of the
   specification rows, and the locked rows of the counter and the sequence
   come after those of the band, tuning, fine, start-up, loop and gm benches.
   In CI the sequence run therefore starts once the four start-up runs and the
   four counter runs free a core. The configurations now run side by side, so
   the fine bank's own run costs no wall time.

Transients slowed by the extracted array
   With the fine bank extracted, an 8 ns cut of the band deck at slow spent
   72.8 s in the transient against 20.8 s on the schematic. The extracted
   array holds 6,644 coupling capacitors (7,155 in the first drawing) and 102
   dummy units, which raise the circuit from 6,872 to 10,136 equations and the
   matrix fill-in from 522 to 14,374 entries, so factoring took 27.4 s
   against 1.7 s. KLU cut the same run to 44.4 s (18.3 s on the schematic),
   so the band, counter and sequence decks use it. The start-up deck switches
   to KLU after its noise analysis, because KLU breaks ``.noise``, and it alters
   the noise source's gain in place, since a reset would drop the option. The
   sequence run at tt took 21.8 CPU-minutes with KLU on the first drawing of
   the array, against 17.5 on the schematic without it.

Sequence run stopped by the run time-out
   In the CI run of commit cef3eca the sequence run was stopped by signoff's
   default limit of 30 minutes on one run, so its rows were not measured. On
   the final drawing of the array it needs 31.7 CPU-minutes alone, and more on
   a machine that runs every bench. The sequence, counter, band and start-up
   benches now set ``minutes = 60``, and the sequence run alone on commit
   9ef85ef met all three of its rows.

Counter too slow for DIV16 at slow
   The first run of the stock flow (``flow/run_flow.sh``) on dco_logic ended
   with a setup slack of -1.10 ns at the slow corner (ss_100C_1v60) and five
   failing endpoints, all in the 17-bit counter. The platform's adder map had
   built the increment as a ripple chain of half adders, whose 15 carries
   took about 0.29 ns each even after resizing to sky130_fd_sc_hd__ha_4, and
   the flow's repair cannot restructure a chain. With
   ``ADDER_MAP_FILE`` left empty, abc maps the adders against the DIV16 period
   of 5.333 ns, and the same run met setup with 0.69 ns and hold with 0.17 ns.
   The synthesised area grew from 10,184 to 11,512 um2.

Per-corner slack in the flow
   The flow's own worst slack merges its slow and fast corners. A report of
   each corner written with ``report_worst_slack -corner`` stopped the final
   report with STA-0562, because the OpenSTA in this OpenROAD (26Q2) selects
   corners as scenes. The hook ``flow/corner_slack.tcl`` therefore writes
   ``report_checks -scenes CORNER -format slack_only`` for setup and hold, and
   ``measure/flow.py`` takes the worst path group of each. Its worst agreed
   with the flow's metrics (0.6898 ns setup, 0.1669 ns hold). The antenna
   report of the detailed router is an empty file when it finds nothing, so
   the antenna count is read from the route step's metrics instead.

Count ceiling not covered by the logic bench
   No case of the logic testbench gave a count on or near either bound of
   T x [1.9, 3.0] GHz / 640 MHz, so the ceiling compared with ``>=`` in place
   of ``>`` passed all 25 cases. Four cases now put a count exactly on each
   bound and one count past it (T = 16 with N_max of 75 and 76, T = 32 with
   N_min of 95 and 94). Each DIV16 period fits a whole number of cycles into
   the mask, so the count does not depend on the divider's phase, and the
   three start delays that were tried (0.3, 2.9 and 4.45 ns) gave the same
   counts. Each case also checks that its counts are the intended ones. The
   slip is the planted fault ``count_ceiling_inclusive``.

CI wall time
   CI on 8 cores was aimed at 30 minutes, and these attempts were made at it.

   1. The whole-circuit benches were listed first in ``signoff/dco.toml``. The
      first cut's CI took 31.1 minutes before and after, because signoff
      orders its runs by the specification rows.
   2. The two configurations run side by side, so the fine bank's own run
      (about 3 minutes) costs no wall time.
   3. KLU in the band, counter, sequence and start-up decks cut the band deck's
      8 ns cut at slow from 72.8 to 44.4 s on the extracted array. CI on
      cef3eca then took 68.5 minutes, and on a clean clone of cf5414e, with the
      model bench, the flow and three faults added, 56 minutes.

   The run on cf5414e holds 275 CPU-minutes of benches and 22 of faults, so 8
   cores cannot finish it in under 37 minutes. Reaching 30 needs at least a
   fifth less CPU time and no core left waiting. The start-up and counter
   transients are the likeliest place, at 104 CPU-minutes over four corners on
   the extracted array.

   4. The counter and sequence decks were shortened (see below), the counter
      from 450 to 385 ns and the sequence from 800 to 725 ns. CI on a clean
      clone of 1dff25a then took 99 minutes on this slower machine, with the
      larger tail and the wire loads' rail nodes in the whole-circuit decks:
      606 CPU-minutes of benches, the counter 153 and the start-up 149.
   5. Two causes of needless time points were found in the decks themselves
      (see "Time points spent on breakpoints and a lowered trtol" below). The
      start-up deck's seeded noise now takes a sample every 50 ps, not every
      10 ps, and the start-up, counter and sequence decks take steps of up to
      20 ps, with ngspice's default truncation tolerance kept in the two decks
      that hold the logic. ``signoff sim signoff/dco.toml BENCH --corner tt``
      on a machine running at most three such runs took 278 s for the start-up
      bench (66.3 ns to 80 %, against 66.29 ns in the CI run of 1dff25a) and
      413 s for the counter bench (count error 0, 4.3186 mW against 4.32)
      and 653 s for the sequence bench (counts 14 and 14 as the model gives,
      GAIN_LOCK set, fine range 5.956 MHz against 6.05), extraction included
      each time.
      CI on a clean clone of 5e71ccb then took 35 minutes, with 198
      CPU-minutes of benches: the counter 37, the band 37 and the start-up 22.
      The band bench, unchanged, took 37 CPU-minutes against 70 in the run of
      1dff25a, so the machine and its load gave a factor of about 1.9 and the
      decks the rest.

   CI is still over the 30 minutes aimed at. The band bench (two tanks for 80
   ns at steps of at most 5 ps) and the model bench, whose frequencies hold
   band_high by 0.25 % and model_agreement by 0.043 of its 0.5 %, are now the
   largest runs that the longer steps cannot serve.

   6. The dither and modulation work added the deviation divider, which made
      the routed logic seven times larger, the carry and dither transients,
      and the model's dither, deviation and common-mode runs. CI on a clean
      clone of 9e04502 took about 85 minutes. The flow's detailed routing
      took 21 of its 35 minutes standalone on two threads (``make flow``),
      and 12 of 23 on four, with the same routed result and slacks, so the
      flow now runs on four threads. A global-routing layer adjustment of
      0.6 on metal1 and 0.3 on metal2 halved the router's first-pass
      violations (4,516 against 8,450) but left 16 of them for several
      passes, and routing took 1,217 s against 1,264, so it was dropped. CI
      on a clean clone of 16fa9f1 then took 90 minutes, with 400
      CPU-minutes of benches: its spec check ended 66 minutes in, with the
      flow submitted 34 minutes in and the dither bench, the last own row,
      44 minutes in, and the faults took 24 minutes after it. The faults
      grew from 16 to 24 minutes because the model bench under the fault
      lsb_switch_on_outp now runs to its end at fast instead of stopping.

Time points spent on breakpoints and a lowered trtol
   Cuts of 40 ns of the start-up deck at tt, run by plain ngspice with
   signoff's start-up lines, took 17,860 time points and 151 s with the seeded
   noise sampled every 10 ps, 6,469 points and 59 s with a sample every 50 ps,
   4,071 points and 41 s with 50 ps samples and steps of up to 20 ps, and
   4,014 points and 38 s with no noise at all. Each noise sample is a
   breakpoint, after which ngspice restarts the integration with a short first
   step. Linearly joined samples every 50 ps have a spectrum that falls as
   sinc^4(f x 50 ps), 0.4 dB at 2.4 GHz, and the bench divides the noise
   amplitude by sinc^2 at the tank's resonance, so the noise density at the
   tank is the one that ``.noise`` gives, as before. The tank stayed at the
   noise level, 0.2 to 0.6 mV, over the first 30 ns after EN with 10 and 50 ps
   samples alike.

   ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole
   circuit when XSPICE devices are present ("Reducing trtol to 1 for xspice 'A'
   devices"), and the control variable ``xtrtol`` keeps 7. Cuts of 30 ns of the
   counter deck at tt took 3,491 time points and 63 s with steps of up to 10
   ps and trtol 1, 3,059 points and 49 s with trtol 7, 1,565 points and 37 s
   with steps of up to 20 ps and trtol 7, and 1,283 points and 34 s with up to
   30 ps. The tank frequency over 10 to 30 ns read 2.2915 GHz at 5 ps, 2.2890
   at 10 ps, 2.2776 at 20 ps and 2.2633 at 30 ps: the trapezoidal rule runs
   an oscillator slow by about (2 pi f h)^2/12, 0.6 % at 20 ps. The counter and
   sequence rows judge each count against the tank frequency measured in the
   same run, and the start-up rows judge DIV16 against it, so 20 ps steps
   serve them; the fine range of the sequence, a difference of two
   frequencies, reads about 2 % low, against limits of 2.55 to 15.3 MHz. The
   band, model and other frequency benches keep steps of at most 5 ps,
   because band_high holds by 0.25 % and model_agreement by 0.043 of its
   0.5 %.

Whole-circuit decks shortened
   The counter deck ran 450 ns for a 100 ns mask. Most of the time before the
   mask is set by the logic, not the tank: the reset release takes two REF
   edges, START takes two more and the FSM one, and the bank settles for four
   REF cycles before the mask opens. START was first moved to 15 ns, and the
   counter deck at tt then read no mask at all, because the reset
   synchroniser held the START synchroniser preset until the second REF edge,
   so START was already high at the first edge that sampled it. The REF source
   now starts 2 ns in, RST_N pulses from 0.3 to 1 ns, and START rises at 65
   ns, between the third and fourth REF edges. The first mask runs from 227.5
   to 327.5 ns (against 255.5 to 355.5 ns), and the counter deck stops at 385
   ns, 7.5 ns after the count is read. ``signoff sim signoff/dco.toml counter
   --corner tt`` gave the same count (15 against the model's 15) and the same
   power, 3.5302 mW, as the 450 ns deck.

   The sequence deck was first cut to 675 ns, and ``signoff sim
   signoff/dco.toml sequence --corner tt`` read GAIN_LOCK low at the end,
   because the second mask closes at 602.5 ns and the FSM takes four more REF
   cycles, one of them deciding, before GAIN_LOCK rises at 702.5 ns. An
   Icarus run of the logic alone with the deck's REF, RST_N and START edges
   gave that time, and the deck now stops at 725 ns.

   On this machine a whole-circuit transient runs about 1.6 times slower than
   on the one of the CI run of cf5414e: 60 ns of the counter deck took 212 s
   of CPU time with the old and the new stimulus alike, on a machine that was
   otherwise nearly idle.

Carries lost to the wire resistance of the fine array
   The fine bank's own configuration first extracted the array with
   capacitance only. Extracted with resistance as well (``parasitics = "rc"``),
   the steps collapsed at the carries, and at 127 to 128 the frequency moved
   the wrong way. Each array row held one side, so a row's line track carried
   its units' RF current along up to 16 columns (about 5.5 ohm a column of 0.2
   um metal2) to the line spine, where the P and N currents first met. Bit 7
   shares each track among 8 units and lost several percent of its step. The
   same metal, mostly the 0.3 um metal4 rails and the 1 um metal4 OUTP spine,
   added up to 182 uS of differential loss to the tank.

   The fine bench now reads the differential current, (I_P - I_N)/2, over
   V(OUTP) - V(OUTN), because OUTP's current alone also holds what returns
   through the line tracks. It prints ``loss_us``, the real part of the same
   admittance at the all-zero code and 1.98 GHz (a resistor R across the tank
   reads 1/R), and it uses KLU, which cuts each analysis of the RC netlist
   from about 20 s to 1.5 s.

   The array was redrawn as follows.

   * Rows pair about their VSS edge, a P row facing an N row, and both rows of
     a pair take the same row of the bit map. Facing units therefore always
     hold the same bit.
   * Each unit's drain strap runs on down to the VSS edge on metal1 (0.31 um
     wide), where it meets the facing unit's strap. The RF currents of the two
     sides close across about 8 um of metal1, and the tracks and spines carry
     only what the two sides do not share.
   * The rails lie between pairs, one side each, so the rows run P N N P P N
     N P. P has the two outer rails, which serve one row each, and 9 rails
     against N's 8. The dummy rows face the outer rails.
   * The rails are 1.2 um wide, clear of the series MIMs' bottom plates and
     1.1 um above LINE[7]. Both spines are metal5, 6 um wide and 10 um apart,
     each over its own rails' ends, and OUTP's rails pass under OUTN's spine.

   The tracks kept their 0.2 um, because they no longer carry the units'
   current. Every bit keeps its point symmetry about the array's centre, every
   unit cell is the same, and the grid position that pairs with bit 0's unit
   still holds a dummy.

   The carries below are from ``signoff sim signoff/fine_bank.toml fine
   --corner tt,fast,slow,cold -j 3`` on the array of commit 991061c with the
   new bench (before), and from ``signoff run signoff/fine_bank.toml -j 3`` on
   commit 592236f (after), both on the RC extraction. The step from code 127 to
   128 is bit 7's step less the other seven bits'.

   ======  =======  ========  ========  ========  ==========  ==========  ===============
   Corner  Array    0 to 1    31 to 32  63 to 64  127 to 128  191 to 192  All 255 steps
   ======  =======  ========  ========  ========  ==========  ==========  ===============
   tt      before   27.7      7.4       -2.4      -262.1      -0.7        -262.1 to 28.7
   tt      after    29.3      28.5      29.2      29.1        29.4        28.1 to 29.6
   fast    before   20.6      7.3       0.9       -171.9      2.3         -171.9 to 21.3
   fast    after    21.8      21.2      21.7      21.6        21.9        20.8 to 22.1
   slow    before   36.3      6.3       -8.2      -385.9      -6.1        -385.9 to 37.7
   slow    after    38.5      37.5      38.3      38.1        38.6        37.1 to 38.8
   cold    before   36.5      6.7       -7.7      -383.2      -5.5        -383.2 to 38.0
   cold    after    38.7      37.7      38.6      38.4        38.8        37.3 to 39.0
   ======  =======  ========  ========  ========  ==========  ==========  ===============

   All steps are in kHz. The array's loss at the all-zero code and 1.98 GHz,
   from the same runs, is held to 60 uS by the row ``fine_loss`` of
   ``signoff/fine_bank.toml``, about 2 % of the tank's loss there.

   ======  ===========  ==========
   Corner  Before (uS)  After (uS)
   ======  ===========  ==========
   tt      122.4        32.9
   slow    181.5        48.1
   cold    181.7        48.2
   fast    82.4         22.5
   ======  ===========  ==========

   The wider metal raised the array's ``c_diff`` at slow. On the RC netlist it
   went from 538.0 to 568.7 fF at code 0 and from 530.3 to 560.1 fF at code
   255 (the runs above). In the dco configuration, which keeps the
   capacitance-only extraction, ``signoff sim signoff/dco.toml fine --corner
   slow --samples 0`` gave 568.8 fF at code 0 and 560.2 fF at code 255,
   against 530 fF before. The array's area is now 59,719 um2 (195.0 x 306.25
   um, ``fine_bank.area_um2``) against 55,233 um2.

   The 530 fF at code 255 was not held. The attempts below were run at slow.
   The first came from ``signoff sim signoff/fine_bank.toml fine --corner
   tt,slow``, stopped after code 177, and the others from a copy of the fine
   bench's slow deck cut to the loss and codes 0 and 255, run on the netlist
   of ``signoff extract signoff/fine_bank.toml fine_bank``.

   ===========================================================  ==========  =============  ===============
   Rails and spines                                             Loss (uS)   c_diff at 0    c_diff at 255
   ===========================================================  ==========  =============  ===============
   Rails 1.4 um, spines 4 um metal5 and 2 um apart              54.9        577.3          not run
   Rails 1.0 um, spines 5 um metal5 and 10 um apart             57.7        563.6          555.1
   Rails 1.2 um, spines 6 um metal5 and 10 um apart (drawn)     48.1        568.7          560.1
   ===========================================================  ==========  =============  ===============

   Against the first drawing, each side now couples about 10 fF more to the
   gate nodes and to the lines, because the wider rails come closer to the
   series MIMs' bottom plates and to LINE[7]. OUTP couples 41 fF more to VSS
   (its ninth rail, the wider rails and its longer spine), OUTN 12 fF more,
   and OUTP to OUTN 6 fF more, where OUTP's rails cross OUTN's spine. With the
   spines 2 um apart, OUTP and OUTN coupled by 23 fF, which counts in full in
   ``c_diff``, so the spines were moved 10 um apart. Narrower rails cut ``c_diff`` by about 5 fF
   for each 10 uS of loss that they add, so the loss limit leaves little room
   for it.

   With the redrawn array, ``signoff sim signoff/dco.toml band --corner
   slow`` put the all-ones code at 2.580 GHz, against 2.619 GHz before and
   the 2.48 GHz limit, and the all-zero code at 1.951 GHz. ``signoff sim
   signoff/dco.toml tuning --corner slow`` gave an LSB step of 0.479 of the
   fine range and an MSB step of 0.469 of the LSB range plus the fine range.
   Both runs hold the fine bank extracted and the other blocks on their
   schematics. On the capacitance-only extraction, ``signoff sim
   signoff/dco.toml fine --corner tt --samples 30`` gave steps of 28.29 to
   29.70 kHz without mismatch, against 28.6 to 29.8 kHz before, and 23.64 to
   32.60 kHz over the 30 samples (samples 27 and 19), against 22.52 to 33.93
   kHz before.

Divider at the band top
   With the 3 fF wire that the assembly puts on CLK (``wire_buffer`` in
   ``spice/wire_loads.spice``), the divider bench at cold and 0.3 V of swing a
   side divided at 2.6 GHz, where CLK peaked at 1.35 V, and gave no DIV16 edge
   at 2.75 and 2.9 GHz, where CLK peaked at 1.17 and 1.07 V. These are scratch
   runs of the bench's cold deck with the wire, run by ngspice alone. The
   bench had left the wire out, which is why it read division where a review
   run of its own deck did not. The bench now loads CLK, DIV16 and both taps
   with ``wire_buffer``, and row divider_ratio runs at 2.4 and 2.9 GHz, since a
   loop or a modem may take the oscillator anywhere in its range.

   The swing that the buffer sees was read from the band bench at fast
   (``signoff sim signoff/dco.toml band --corner fast``, fine bank extracted).
   From 40 to 80 ns the differential amplitude was 1.259 V at the all-ones
   code (2.889 GHz) and 1.024 V at the all-zero code (2.240 GHz), the same in
   each 10 ns window. The model bench's transistor runs at tt read 1.261 V at
   the all-ones code and 0.960 V at the all-zero code. The tank thus gives the
   buffer about 0.63 V a side at the band top and 0.48 V a side or more at the
   band bottom, against the 0.3 V assumed before. Slow and cold were not read.

   ======  =================================  =================================
   Corner  Highest division, 0.63 V a side    Highest division, 0.4 V a side
   ======  =================================  =================================
   tt      4.50 GHz, the highest tried        4.50 GHz, the highest tried
   slow    4.50 GHz, none at 4.9 GHz          3.90 GHz, none at 3.95 GHz
   cold    4.50 GHz, none at 4.55 GHz         3.35 GHz, none at 3.40 GHz
   fast    7.3 GHz, the highest tried         4.50 GHz, the highest tried
   ======  =================================  =================================

   The table comes from the same scratch runs, stepping the frequency up from
   2.9 GHz by 0.4 GHz and then halving the last interval down to 50 MHz. The
   search stopped at 4.5 GHz, except for the first run at fast. The lowest
   reach is 3.35 GHz, at cold with 0.4 V a side, 16 % above the band top at
   fast. The divider thus divides over the whole band at every corner with the
   tank's own swing, and no device was resized. The bench keeps 0.4 V a side,
   below the smallest swing read in the band. The first inverter's size comment, which gave CLK at
   1.43 V at 2.9 GHz and 0.3 V without the wire, now gives the rail at 2.9 GHz
   and cold from 0.48 V a side, and the planted fault buffer_unskewed was
   rebased on that comment.

   Two changes were tried in the scratch runs at cold, 2.9 GHz and 0.3 V a
   side before the tank's swing was known. Neither was kept, because the tank
   swings twice as far and both add load or power.

   ======================================================  =============================================
   Change to the buffer                                    Result at cold, 2.9 GHz, 0.3 V a side
   ======================================================  =============================================
   Second inverters 1.5 and 2 times wider, same ratio      no division, CLK peaks at 1.09 and 1.05 V
   First inverters 1.5 and 2 times wider, same ratio       divides, CLK peaks at 1.45 and 1.61 V
   ======================================================  =============================================

   A wider second inverter loads the first one's output, whose swing is the
   limit at 0.3 V. The runs below were made with ``signoff sim
   signoff/dco.toml divider --corner NAME`` on the schematic, 0.4 V a side.

   ======  ===============  ===============  =================  ==================================
   Corner  Ratio, 2.4 GHz   Ratio, 2.9 GHz   CLK peak, 2.9 GHz  DIV16 edges at rest
   ======  ===============  ===============  =================  ==================================
   tt      16.000           16.000           1.87 V             0, and 0 in each of 30 samples
   slow    16.000           16.000           1.74 V             0 without mismatch
   cold    16.000           16.000           1.63 V             0, and 0 in each of 30 samples
   fast    16.000           16.000           1.96 V             0 without mismatch
   ======  ===============  ===============  =================  ==================================

   With buffer_unskewed applied to a copy of the project (``signoff sim
   signoff/dco.toml divider --corner tt --at swing=1e-6``), CLK rests at 0.87
   V and divider_rest counts 5 edges, so the fault is still caught.

Plate stress read before the plates settled
   The band bench read the plate peak of MSB bit 3 and LSB bit 0 from 40 to
   80 ns, while the plates still move. At fast on the schematic, MSB bit 3's
   plate reached 1.833 V over 40 to 80 ns and 1.859 V over 260 to 300 ns. The
   band deck holds the extracted fine array and costs 3 to 4 CPU-minutes per
   100 ns, so the stress now has a deck of its own, ``benches/plates.sp``. It
   drives the MSB and LSB banks alone for 400 ns, at the all-ones code, where
   every unit is off, and at the all-zero code, where every switch is on. The
   deck prints the swing it applied.

   The swing comes from a scratch copy of the band deck at fast, fine bank
   extracted, run to 56 ns and saving each tank node. From 40 ns on, OUTP of
   the all-ones oscillator rose 0.656 V above its mean and fell 0.620 V below
   it, while half the differential amplitude is 0.63 V. At the all-zero code
   both excursions were 0.51 V. The deck therefore drives the all-ones banks
   with 0.656 V a side at 2.889 GHz and the all-zero banks with 0.512 V at
   2.240 GHz. Fast has the highest supply and so the highest VMID, and the
   other corners run with the same swing. In the same scratch run MSB bit 3's
   plate averaged 1.182 V from 40 to 56 ns, still 53 mV under VMID (1.235 V)
   and rising, and peaked 0.597 V above its mean. Settled at VMID that gives
   about 1.832 V, against 1.828 V from the plates deck. A first version of the
   deck, driven with 0.63 V a side, read 1.805 V.

   ``measure.plates`` takes the peak of the last 20 ns and stops the run when
   it differs by more than 5 mV from the 20 ns before. Besides the off plates
   it reads the gate-source voltage of the on switches, the gate less the lower
   of the two plates, which is the source. The row bank_plate_stress now reads
   ``plates.plate_peak_v``, and the own row bank_switch_stress holds
   ``plates.switch_vgs_v`` to the same 1.95 V. The band bench no longer reads
   the plates.

   ======  ==============  ==============  ===============  ===============
   Corner  MSB bit 3 (V)   LSB bit 0 (V)   MSB switch Vgs   LSB switch Vgs
   ======  ==============  ==============  ===============  ===============
   tt      1.767           1.667           1.812 V          1.813 V
   slow    1.706           1.613           1.720 V          1.724 V
   cold    1.706           1.613           1.715 V          1.717 V
   fast    1.828           1.718           1.908 V          1.907 V
   ======  ==============  ==============  ===============  ===============

   These come from ``signoff sim signoff/dco.toml plates --corner NAME`` on the
   schematic banks, about 2.6 CPU-minutes a corner. The on switches' gate sits
   at VDD and their plates dip at most 8 mV below ground once settled, so the
   switch figure is VDD and a few millivolts, 42 mV under the limit at fast.

   In the kicked band deck the on switch of MSB bit 3 saw more while its
   plates recovered from the kick: 2.007 V in the first 10 ns at fast, 1.968 V
   from 20 to 40 ns and 1.941 V from 40 to 56 ns. The rows judge the settled
   state, so this early excess above 1.95 V is not covered. A start-up from EN
   also drives the off plates above 1.95 V at a 1.9 V supply until they settle
   to VMID: EN's common-mode step on the tank couples through the MIMs onto the
   off plates, which return to VMID only through the banks' bias resistors. No
   bench of the project reads the plates after EN, and the rows judge only the
   settled state.

Headline of make run at zero
   ``make run`` on a clean clone with an empty HOME ran 33 minutes and ended
   with "DELTA_N = 0 over a mask of 4 REF cycles" and a step estimate of 0.0
   kHz beside GAIN_LOCK set. A mask of 4 REF cycles is 100 ns, in which one
   count of DELTA_N stands for 16 / (255 x 100 ns), about 627 kHz of fine
   step, so a step near 28 kHz gives no count. The transistor run is kept,
   because it shows the whole circuit counting and the logic setting its
   flags. The summary now gives, each under its source, the fine step that the
   transistor run measured (the tank frequency in the all-high mask less that
   in the all-low mask, over 255) and the tank model's estimate at T = 2^15 at
   typical against the model's true step. The model bench runs beside the
   sequence on a second core.

   At tt the model bench (``signoff sim signoff/dco.toml model --corner tt``,
   fine bank extracted) estimated 28.263 kHz against a true mean step of
   28.345 kHz, 0.289 % off, at MSB 9 and LSB 19 (2.440 GHz). It took 13.2
   CPU-minutes on a loaded machine.

   On a clean clone of commit 7782357 with an empty HOME, ``make run`` took
   60.3 minutes of wall time with 7 of 8 cores busy with other simulations,
   and the sequence's ngspice run alone used about 60 CPU-minutes, against 33
   minutes for the whole target before on a quieter machine. The model bench
   beside it ended long before. It printed the summary below. The sequence
   bench's time-out is 60 minutes, so on a loaded machine its run comes close
   to being stopped.

   .. code-block:: text

      Transistor run at typical, masks of 4 REF cycles: N_max = 15, N_min = 15, DELTA_N = 0, GAIN_LOCK is set and EST_ERROR is clear
      Fine step measured by the transistor run: a fine range of 6.785 MHz over 255 codes, 26.6 kHz a code
      Step estimate of the tank model at T = 2^15 and typical: 28.26 kHz against a true mean step of 28.34 kHz, 0.29 % off (MSB 9, LSB 19, 2.440 GHz)
      DELTA_N of the transistor run counts in steps of 627 kHz a fine code, so it shows that the sequence runs, not the step

   The measured step lies 6.1 % under the model's true step. At a fixed
   capacitance change the step grows with the cube of the frequency, and the
   sequence runs at MSB 8 and LSB 16 (2.39 GHz) against the model's 2.44 GHz,
   which accounts for 5.4 % of it.

Tank wiring and loop gain
-------------------------

Estimated wire loads
   The wire loads of ``spice/wire_loads.spice`` first carried capacitance
   alone, and wire_core gave the 300 um of metal4 from the core to the coil
   15 fF a side, below Magic's figure of 24.5 fF at 1 um width. Every rail
   that carries tank current is now a pi section a side, with half its
   capacitance at each end and its resistance between them, so the current
   of each block flows through its own rail. ``spice/dco.spice`` places the
   core's tank nodes (OUTP, OUTN) at the hub and every other block at the far
   end of its rail, so the coil sits at the end of wire_core. The rails stay
   inside dco_tank, and the gm bench therefore still reads the core's
   admittance against that of the tank with its wiring.

   Resistance and capacitance come from Magic's figures for sky130A (its
   technology file, typical variant): metal4 47 mohm/sq, 8.42 aF/um2 of area
   and 36.68 aF/um of fringe an edge to substrate, and metal5 29 mohm/sq,
   6.32 aF/um2 and 38.85 aF/um. Magic gives no temperature coefficient, so
   each resistor takes the tc1 of the kit's metal resistor models
   (3.424e-3/K for metal4, 3.5e-3/K for metal5) about 27 C. End caps and the
   coupling between the two rails of a pair are left out. The values below
   are a side.

   ===========  =============================  ======  ==========  ===========  ==========  ==========
   Wire         Run                            Metal   Width (um)  Length (um)  R at 27 C   C (fF)
   ===========  =============================  ======  ==========  ===========  ==========  ==========
   wire_core    core to the coil's terminals   metal5  40          300          0.218 ohm   99.2
   wire_msb     core to the MSB bank           metal5  20          40           0.058 ohm   8.2
   wire_lsb     core to the LSB bank           metal4  2           60           1.41 ohm    5.4
   wire_fine    core to the fine spines        metal5  20          100          0.145 ohm   20.4
   wire_buffer  core to the buffer inputs      metal4  1           40           1.88 ohm    3.3
   ===========  =============================  ======  ==========  ===========  ==========  ==========

   The FINE lines (5 fF each), CLK (3 fF) and DIV16 (5 fF) keep their
   capacitance alone. Each fine bit's P and N units return equal and opposite
   currents on their shared line, and CLK and DIV16 carry the buffer's and
   divider's outputs, not tank current.

   The coil's rails carry the coil's whole current. Metal5 is the kit's
   thickest metal, and its loss falls with width while its capacitance
   grows. At the all-zero code at slow a differential ohm in series with the
   coil adds about 0.42 mS of tank loss, and a femtofarad of differential
   capacitance about 1.5 uS through the lower frequency, so the loss is least
   near 80 um. That width would have added 38 fF differential more than 40
   um and left band_high at about its limit, so 40 um was taken. Against
   the old estimate wire_core costs 84 fF a side (42 fF differential), and
   the wiring as a whole 96 fF a side (48 fF differential).

   Code 0 of a bank turns its switches on, so at the all-zero code the MSB
   bank holds 715 fF differential of the tank's 1.70 pF (AC run of the bank
   alone at slow, 1.93 GHz). Its rail carries about 40 % of the tank current,
   and on metal4 6 um wide and 120 um long it alone added 0.169 mS. The bank
   is therefore placed against the core on a short metal5 rail.

Drawn array's metal loss
   signoff/dco.toml simulates the fine array from its capacitance-only
   extraction, so no bench of that configuration sees the loss of the
   array's own rails. wire_fine holds 16.67 kohm across the array's spines,
   60 uS in the gm bench's convention (current into OUTP and out of OUTN over
   V(OUTP) - V(OUTN)). It stands for the array's metal loss at the bound of
   the array's own loss row in signoff/fine_bank.toml (RC extraction,
   all-zero code, 1.98 GHz), so it is a bound and not a measured figure. The
   array as first drawn loses 0.18 mS in the same bench, which took the
   worst sample from 2.130 to 2.002.

Negative conductance with the wire loss
   The steps below were taken on the row negative_gm's worst sample, slow
   sample 15, with the deck that ``signoff sim signoff/dco.toml gm --corner
   slow --samples 30`` wrote for it, run by ngspice with
   ``ngbehavior=hsa`` and one thread, and the assembly swapped. That deck
   reproduces signoff's 2.130. The fine array is extracted (capacitance
   only), the other blocks are on their schematics, and the figures are at
   the all-zero code, the worse band end in every run.

   ============================================================  ======  ================  ===============
   Step                                                          Ratio   Tank loss (mS)    Frequency (GHz)
   ============================================================  ======  ================  ===============
   Capacitance-only wire loads                                   2.130   2.842             1.959
   Magic's capacitance, 60 uS for the array, no resistance       2.040   2.968             1.930
   Resistance of wire_core (metal5, 40 um)                       1.906   3.177             1.927
   Resistance of every rail, MSB on metal4 6 um x 120 um,        1.781   3.399             1.928
   fine rails on metal4 10 um x 100 um
   MSB bank against the core, fine rails on metal5 20 um         1.889   3.206             1.928
   Tail current 1.4 times, from 35 uA into IBIAS                 2.290   3.220             1.922
   ============================================================  ======  ================  ===============

   In the fourth step the MSB rail added 0.169 mS, wire_core 0.209 mS, the
   fine rails 0.049 mS, the LSB rail 0.005 mS and the buffer taps nothing,
   each found with the other rails' resistance set to 1 mohm.

   The core's conductance grew from 6.05 to 6.76 and 7.37 mS with 30 and
   35 uA into IBIAS, close to the 0.6th power of the current. The tail was
   then widened from 140 to 196 fingers and the MSB switches from 16 to 20
   um, and each change was run as the row is (``signoff sim signoff/dco.toml
   gm --corner slow --samples 30``, schematic with the array extracted).
   With 196 fingers the row model_agreement missed at cold (see below), so
   the tail now has 182 fingers, and the worst sample stands at 2.232, short
   of the 2.3 aimed at. On the redrawn array, with its 30 fF more, the CI run of
   1dff25a read 2.199 (sample 15, range 2.199 to 2.410).

   ==============================================  ============  ================  ==============
   Design                                          Worst sample  Range of 30       Tank loss (mS)
   ==============================================  ============  ================  ==============
   Before the wire loss (CI run of cf5414e)        2.130 (15)    2.130 to 2.357    2.842
   Wire loss, tail of 196 fingers                  2.279 (15)    2.279 to 2.490    3.220 to 3.227
   Same with MSB switches of 20 um                 2.321 (15)    2.321 to 2.536    3.161 to 3.168
   Tail of 182 fingers, MSB switches of 20 um      2.232 (15)    2.232 to 2.445    3.158 to 3.166
   ==============================================  ============  ================  ==============

   A wider MSB switch lowers the bank's loss when on and adds capacitance
   when off. From AC runs of the bank alone at slow, the loss at 1.93 GHz
   with every switch on is 389, 281 and 185 uS for switches of 12, 16 and
   24 um, and the capacitance at 2.6 GHz with every switch off is 51, 66 and
   94 fF differential. The off-state capacitance costs the all-ones code
   alone, while a wider wire_core costs both band ends, so the MSB switches
   were widened rather than the coil's rails.

Rows that the changes can move
   Each row below was run at its worst corner with ``signoff sim
   signoff/dco.toml BENCH --corner CORNER``, with the fine array extracted
   and the other blocks on their schematics. The first figures after the
   change are those of the design with 196 tail fingers and MSB switches of
   20 um. The figures before are those of the CI run of cf5414e, at the same
   corner except buffer_startup, whose worst corner there was cold.

   =================  ==============  ==========  ===========  ===========  =================
   Row                Bench, corner   Before      196 fingers  182 fingers  Limit
   =================  ==============  ==========  ===========  ===========  =================
   negative_gm        gm, slow, 30    2.130       2.321        2.232        at least 2
   band_high          band, slow      2.619 GHz   2.513 GHz    2.521 GHz    at least 2.48 GHz
   band_low           band, fast      2.240 GHz   2.173 GHz    not run      at most 2.40 GHz
   bank_plate_stress  band, fast      1.787 V     1.853 V      not run      at most 1.95 V
   startup            startup, slow   57.17 ns    78.08 ns     not run      at most 200 ns
   buffer_startup     startup, slow   62.08 ns    73.83 ns     not run      at most 200 ns
   lsb_within_fine    tuning, fast    0.569       0.569        0.569        at most 1
   msb_within_lsb     tuning, fast    0.577       0.564        0.564        at most 1
   fine_settle        settle, slow    1.778 ns    1.778 ns     1.778 ns     at most 10 ns
   model_agreement    model, cold     0.412 %     0.5005 %     0.466 %      at most 0.5 %
   power              counter, tt     3.530 mW    4.577 mW     4.322 mW     at most 5 mW
   =================  ==============  ==========  ===========  ===========  =================

   The tuning and settling benches hold the banks and the fine array alone,
   which the tail does not reach, so their figures stand for both designs.
   The band bench at fast and the start-up bench were not run again with 182
   fingers. Less tail current lowers the swing and the core's capacitance,
   so bank_plate_stress moves away from its limit, while band_low, 227 MHz
   below its limit, moves up. The counter run at tt also counted without
   error (count_error 0). The band bench at slow gave 1.623 V on the off plates with 182
   fingers.
   In the gm bench the small-signal frequencies rose by 0.06 % at the
   all-zero code and 0.1 % at the all-ones code against 196 fingers. The
   start-up row, at 78 ns against 200 ns, was not run again either.

   With the MSB switches still at 16 um, band_high at slow was 2.531 GHz.
   The larger swing raised the peak on an off bank unit's plates at fast by
   65 mV. The start-up time at slow grew by 21 ns, and its cause was not
   traced.

   The wire resistance takes Magic's typical sheet resistance at every
   corner. At the slow corner (resistors high) the kit's metal5 model gives
   33.6 mohm/sq against 28.5 at typical, and Magic's high variant 36, so the
   row's figure at slow leaves out 0.03 to 0.05 mS of wire loss, 1 to 2 % of
   the ratio.

Model agreement at cold with 196 tail fingers
   With 196 tail fingers the row model_agreement read 0.5005 % at cold
   against its limit of 0.5 %, at the all-ones code (model 2.55373 GHz
   against 2.54101 GHz). The error runs from -0.341 % at the all-zero code
   to +0.500 % at the all-ones code, the pattern of the fixed part that
   grows with the swing (see the tank model below), and the larger tail
   raised the swing at the all-ones code to 1.41 V. The tail was cut to 182
   fingers, which gave 0.466 % at cold (all-ones code, model 2.56375 GHz
   against 2.55185 GHz, swing 1.36 V).

Slower whole-circuit transients
   On a machine shared with other runs (load about 9 on 8 cores), the
   counter run at tt with 196 tail fingers took 27.5 CPU-minutes against
   16.4 in the CI run of cf5414e, and the start-up run at slow 25.9 minutes
   of wall time against 12.8. The share of the new rail nodes, the larger
   swing and the load in this was not separated, so the CI time must be
   checked on the next full run.

Tail mirror ratio
   The tail has 182 fingers against the mirror input's 2, a nominal ratio of
   91. The tail's drain sits 0.17 to 0.62 V below VDD, and the input's 1.0 to
   1.15 V, so channel-length modulation and the tail's approach to the
   triode region take the real ratio lower. The table gives it from the
   operating point of dco_core alone with 25 uA into IBIAS and the coil
   across the tank nodes, at each corner without mismatch (scratch ngspice
   runs of the schematic). The ratio is the supply current less the 25 uA,
   over 25 uA. The columns for 140 and 196 fingers are the design before the
   change and the one tried first.

   ======  ===========  =========  ==================  ===========  ===========
   Corner  182 fingers  Tail (mA)  Tail below VDD (V)  196 fingers  140 fingers
   ======  ===========  =========  ==================  ===========  ===========
   tt      80.3         2.01       0.44                86.1         62.6
   slow    79.2         1.98       0.29                84.8         62.1
   cold    71.8         1.79       0.17                76.2         57.0
   fast    82.1         2.05       0.62                88.1         63.9
   ======  ===========  =========  ==================  ===========  ===========

   At cold the tail is close to the triode region, so its current there
   depends on the supply more than on the reference.

Band top with the wire loads and the redrawn array
   The wire loads with Magic's capacitance (48 fF differential more), the
   array's wider rails (30 fF more at slow) and the MSB switches of 20 um
   were each checked on their own. Together, ``signoff sim signoff/dco.toml
   band --corner slow`` gave band_high 2.486 GHz, 0.25 % above its row, and
   band_low 1.913 GHz (schematic with the array extracted, commit 1dff25a).
   At fast the same deck gave 2.158 and 2.709 GHz. No size was changed for
   the margin in this change, because narrowing the coil's rails costs loop
   gain, and the rails lie outside the drawn blocks. It stands in the review
   table (W8).

   The larger tail raised the swing at fast to 1.323 V differential at the
   all-ones code and 1.111 V at the all-zero code (1.259 and 1.024 V before),
   so the plate deck's swing was scaled to match. ``signoff sim
   signoff/dco.toml plates --corner fast`` then gave 1.844 V on an off MSB
   plate and 1.907 V of gate-source voltage on an on switch, against 1.95 V.

Tank model
----------

The model bench (``python3 -m model.bench``) predicts the frequency of any code
from small-signal runs and one calibration transient, and compares it with the
transistors at five codes. The frequency is the zero of the tank's
susceptance,

.. math::

   \omega^2 = \frac{1}{L C} - \left(\frac{R}{L}\right)^2

with L and its series loss R read from ``spice/coil.spice`` (4.0 nH, 6.13
ohm). C is the sum of the banks' capacitance at the code, from AC runs of the
MSB, LSB and extracted fine banks, the core's large-signal capacitance at the
code's swing, and a fixed part. The swing is the one at which the core's
large-signal conductance cancels the loss of the banks, the coil and the fixed
part. The core's capacitance and conductance come from a run of dco_core
alone, driven by a differential sine of 0.4 to 1.8 V peak at 2.44 GHz, with its
common mode floating on the tank's common-mode capacitance so that it settles
where the core's currents balance. The fixed capacitance and conductance are
calibrated from one kicked transient at MSB 8, LSB 16, FINE 128.

The common-mode capacitance is read while the tank swings: a transient of
dco_tank alone is driven at the calibration code's frequency, swing and DC
level, with a 10 mV common-mode tone 250 MHz above twice the frequency, and
the admittance at the tone is fitted by least squares. It agrees with an AC
run at the DC level within 0.3 % at every corner (2.56 pF at tt, 2.99 pF at
slow and cold, 2.20 pF at fast), where a typed-in 2 pF stood before. The AC
runs of the banks take the tank at its mean level in the calibration
transient (0.586 to 0.609 V), not at VDD/2. With the measured capacitance
alone, the model missed its row at cold (0.548 % against 0.5), and matching
the core run's 2f common-mode ripple to the transient's gave no consistent
capacitance (no positive value matched at fast, and the ripple's phase
differed by about 20 degrees), so it was dropped. The third harmonic of the
core's current lowers the frequency, because its reactive power in the tank
must be balanced at the fundamental. The model takes the harmonic from the
core run and lowers the frequency by (4/3)(V3/V1)^2, with V3 = I3/((8/3)ωC).
At cold this is -0.01 % at the all-zero code and -0.27 % at the all-ones
code, and it brings the worst agreement at cold to 0.394 %. Two more kicked
transients at MSB 8, LSB 16 with FINE 0 and 255 give the transistors' fine
range for the row fine_range_agreement (2.4 CPU-minutes at tt), and the tone
deck takes about 0.9 CPU-minutes a corner.

The dither's figures use a Python twin of the accumulator that a test holds
bit for bit against an Icarus run of the RTL over 2,128 clocks (every
fraction, enable toggles and resets). The tone is the largest sideband over
every constant FINE_FRAC from 1 to 31, with the phase error 2π times the step
times the running sum of DITHER less FINE_FRAC/32 over DIV16 periods. The
noise is a Welch estimate (Hann, 2^16-point segments, 2.33 kHz bins) of 2^22
DIV16 clocks under random data at 1 Mb/s (seed 1) with the corner's DEV_CODE,
averaged over 0.95 to 1.05 MHz and taken at the worst FINE_FRAC, because the
fraction pair under modulation decides where the shaped noise lies. The
deviation figure runs 40 cases (250 and 500 kHz, at the estimate's channel and
80 MHz either side, at every divider phase of N_max, N_min and M) through the
integer DEV_CODE and the model's fine response, with the dither unit taken as
bit 0's unit at its ideal mean.

The transistors run at five other codes, listed below with their frequencies
at tt. Each code starts from its own operating point with a 2 mA kick, and its
frequency is read from the rising zero crossings of OUTP - OUTN between 12 and
20 ns, with a 5 ps step. The six transients run in one ngspice session, so the
netlist is read once.

=================  =================  ==============  ==========
MSB, LSB, FINE     Transistors (GHz)  Model (GHz)     Error (%)
=================  =================  ==============  ==========
0, 0, 0            2.10551            2.09963         -0.279
3, 20, 64          2.22764            2.22365         -0.179
8, 16, 128         2.39302            calibration
10, 8, 192         2.45485            2.45630         +0.059
13, 24, 32         2.62758            2.63381         +0.237
15, 31, 255        2.76447            2.77419         +0.351
=================  =================  ==============  ==========

The figures below come from ``signoff sim signoff/dco.toml model --corner
...`` at each corner, with the fine bank extracted and the other blocks on
their schematics. The worst code was the all-ones code, except at fast, where
it was the all-zero code (-0.285 % against +0.277 %). The CPU time is that of
the bench's ngspice runs, on a machine shared with other simulations.

======  ===============  ===============  ===============  ===============  ===========
Corner  freq_error_pct   step_error_pct   phase_noise_dbc  Estimation code  CPU minutes
======  ===============  ===============  ===============  ===============  ===========
tt      0.351            0.289            -119.6           9, 19            6.8
slow    0.363            0.361            -119.4           13, 8            7.6
cold    0.412            0.281            -120.8           11, 27           5.9
fast    0.285            0.484            -119.6           5, 29            6.7
======  ===============  ===============  ===============  ===============  ===========

The step estimate is taken at the MSB and LSB codes that put FINE = 128
nearest 2.44 GHz in the model (9 and 19 at tt). The counts of both masks over
2^15 REF cycles are taken at the divider phases that give the worst estimate,
and 16 ΔN / (255 T) is compared with the mean step (f(255) - f(0)) / 255 of the
model at the same MSB and LSB codes.

The phase noise is Leeson's estimate at 1 MHz from the estimation code. The
noise factor is the equivalent differential noise current of core and tank at
the model's frequency, from ``.noise``, over 4kTG, where G is the tank's loss
without the core from an AC run at that code. The loaded Q is 2πf C / G and
the signal power A²G/2, with A the transient's peak differential amplitude
interpolated over frequency between the six codes. The figure is an estimate,
because ngspice has no periodic noise analysis. The noise is taken at the
operating point and the upconversion of flicker noise is left out. The bench
writes the curve from 10 kHz to 10 MHz to ``phase_noise.txt`` in its run
folder.

Code steps inside one transient
   The first bench stepped one kicked transient through the six codes, 30 to
   60 ns a code. After an MSB or LSB change the bank plates drifted for
   hundreds of nanoseconds, because every bit's plate bias comes from the
   bank's 200 kohm VMID divider through 50 kohm, and bit 3 of the MSB bank
   carries 1.3 pF of plates. The calibration code drifted by 0.5 % in the 55
   ns after it was set, and the all-ones code, reached after five changes, read
   2.737 GHz against 2.755 GHz from its own operating point. Note that an MSB
   or LSB change in use settles just as slowly. Six oscillators side by side in
   one transient were tried next. That run grew to 5 GB and was stopped after
   about 14 CPU-minutes at tt. Each code is now a transient of its own from its own
   operating point.

A fixed part that grows with the swing
   With a constant fixed part calibrated at MSB 8, LSB 16, FINE 128, the model
   missed the all-zero code by -0.96 % and the all-ones code by +1.74 % at tt
   (5 ps runs). The fixed part that each transient implied rose from 266 fF at
   0.96 V of swing to 321 fF at 1.26 V. The tank without the core, driven with
   20 mV and 1.25 V at the all-ones code, gave the same capacitance within 0.4
   fF, while the core alone rose from 208 to 249 fF over the same swings. The
   model therefore takes the core's describing function and finds each code's
   swing from the conductance balance, which brought the errors at tt to -0.28
   % and +0.35 %. The part that the driven sine does not reproduce still grows
   with the swing, by about 10 fF between the band ends.

Time step of the frequency transients
   With a 10 ps step the all-ones code read 0.36 % lower than with 5 ps, the
   calibration code 0.14 % and the all-zero code 0.11 %, so the step alone moved
   the comparison by 0.2 % across the band. That is more than the trapezoidal
   rule's phase error of a pure sine at these frequencies, because the swing at
   the all-ones code is the largest. The bench uses 5 ps. Extrapolated from
   both steps, the 5 ps runs still read 0.12 % low at the all-ones code and
   0.04 % at the all-zero code.

Coil loss in the frequency equation
   With ω² = 1/(LC) alone, the coil's loss was left out of the conductance
   balance, the swing at the all-zero code came out at 1.09 V instead of 0.96
   V, and the errors grew to -0.60 % and +1.24 %.

Planted fault for the model
   The first slip tried put the lower pin of MSB bit 3's P-side plate resistor
   on VSS, so that bit 3's P plates sit at 0 V when off and dip about 0.53 V
   below ground on each swing. At tt the error moved from 0.351 to 0.338 %. A
   driven run of the tank at the all-ones code with every MSB plate resistor on
   VSS moved its capacitance by 1.7 fF between 20 mV and 1.25 V of swing, so
   the off switches barely conduct there and that slip was dropped. The fault
   kept, lsb_switch_on_outp, puts the drain of LSB bit 4's switches on OUTP. In
   an AC run of the LSB bank with bit 4 on, the capacitance was 88 fF with the
   tank at 0.9 V and 133 fF at 0.6 V, against 79 fF without the slip. At tt the
   model then missed the code MSB 10, LSB 8, FINE 192 by +2.06 % and the
   all-zero code by +1.04 %, both with bit 4 on. In signoff's own run of the
   fault (``signoff run signoff/dco.toml --only faults``), freq_error_pct was
   2.05 % at tt, 2.56 % at slow, 2.77 % at cold and 0.66 % at fast, each time at
   MSB 10, LSB 8, FINE 192. The fault's margin is narrowest at fast. The run's
   faults check itself gave no verdict, because its clean run of the whole
   specification was stopped before it ended.

Model bench stopped by a fraction without dither noise
   In the CI run of 9e04502 the fault lsb_switch_on_outp gave freq_error_pct
   0.757 % at tt, 0.974 % at slow and 1.124 % at cold, while at fast the model
   bench exited 1 with "math domain error" and signoff read no value there.
   Under the fault the fast corner's estimate gave DEV_CODE 368, which is 16
   modulo 32, so FINE_FRAC plus and minus DEV_CODE hold the same fraction and
   the accumulator's carries do not depend on the data: the phase error holds
   lines at multiples of f_DIV16/32 only, and the noise over 0.95 to 1.05 MHz
   was nil, whose logarithm failed. The bench now gives such a fraction minus
   infinity and takes the worst over the others, and a test holds both cases.
   ``signoff sim signoff/dco.toml model --corner fast`` on a copy with the
   fault's patch then printed freq_error_pct 0.512 % (caught, against 0.5 %),
   and the dither noise -339.9 dBc/Hz: with this DEV_CODE every FINE_FRAC
   keeps one fraction under both data states, so that figure is rounding
   residue.

PA load of the model unstated
   The whole-circuit transients that the model is calibrated on and compared
   with load each tank node with 30 fF, the largest PA load that the port
   table allows, and the model's frequencies hold with that load. The
   datasheet gave the port range of 0 to 30 fF and the model's agreement
   without naming that load, while a lighter load runs the tank higher than
   the model. The datasheet's model table, its characteristics row and the
   README now name the 30 fF. No bench of the project runs the model against
   the transistors at another load.

Dither and direct modulation
----------------------------

Nine tracks in the fine array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dither unit takes each side's former centre dummy (array rows 17 and 18,
column 9), and its P and N units face each other across a VSS edge like every
other bit's. A ninth metal2 track runs in every row and is tied to the VSS
spine except in the two dither rows. At the old pitch of 0.46 um the ninth
track sat next to the tank rails, added 8.5 fF of wiring to each tank node and
lowered the all-ones code by 6 MHz at tt, which would have left about 0.5 MHz
above 2.48 GHz at slow. The tracks now run at a 0.40 um pitch with 0.28 um via
pads, so the top track ends where LINE[7] did, and each tank node gains 1 fF
of wiring and the unit itself. The array is 60,025 um2 (196.0 x 306.25 um), and
DITHER carries 184 fF with the line low and 81 fF high (capacitance-only
extraction at tt and 100 MHz), 38.6 fF of it coupling to LINE[7]'s track.
``signoff run signoff/fine_bank.toml`` passed on this drawing (steps 20.88 to
38.97 kHz, loss 22.6 to 48.5 uS).

DITHER settling
~~~~~~~~~~~~~~~

The settle bench now drives DITHER at 10 and 30 ns before bit 7 at 50 and 75
ns, because 1 % of the dither unit's step is under 0.01 % of bit 7's, which
bit 7's slow tail takes longer than 20 ns to reach. The demodulation fits each
probe period by least squares, because the ripple of the former interpolation
on a grid was larger than 1 % of one unit's step (about 0.23 aF). Bit 7 reads
about 2.5 % higher with it (1.458 against 1.422 ns at tt).

The row dither_settle is missed. DITHER's line settles with a time constant of
0.13 ns at tt and 0.16 ns at slow, but the dither unit's capacitance takes
0.89 ns at tt and 1.42 ns at slow, mostly after a rising line (t99 of 4.09 ns
rising and 3.35 ns falling at tt). A rising line pushes the unit's gate node up
and keeps the channel inverted until the 40 kohm bias recovers it, the effect
of finding R9 that also slows bit 7's rise. The method itself reads about 0.35
ns for an ideal step, because the line edge's charge spoils the first probe
periods. Attempts, all from the settle bench (schematic of the driver, fine
bank drawn and extracted):

1. Bit 4's output stage on DITHER (1.9/0.75 um, then 7.5/3 um), twice bit 3's:
   0.888 ns at tt and 1.422 ns at slow, line 0.132 and 0.162 ns. Bit 7's stage
   instead gave nothing more (1.244 ns at tt on the schematic, as with bit 4's).
2. The dither unit's bias cut from 40 to 10 kohm (L 9.5 um), to make its gate
   node four times faster: 0.995 ns at tt on the schematic (1.244 ns before),
   rise t99 4.09 ns and fall 4.58 ns, step within 0.3 % of a unit's.
3. Most of the dither unit's shunt MIM returned to a complementary line
   DITHER_BAR (5 x 3.85 um to DITHER_BAR and 5 x 0.95 um to VSS), so that each
   edge puts back the charge that the channel takes and the gate node stays
   put: 0.265 ns at tt and 0.283 ns at slow on the schematic, step within 1.2 %
   of a unit's. In the extracted array, with the split shunt and DITHER_BAR
   patched into the netlist by hand, it read 0.639 ns at tt, because DITHER
   couples 38.5 fF to LINE[7]'s track and each DITHER edge kicks LINE[7] by
   about 9 mV, whose 256 gate nodes then push current into the probe. It needs
   the dither unit's shunt redrawn (about 0.64 um more height for the MIM
   spacing), a DITHER_BAR route to the two centre units and DITHER shielded from
   LINE[7] to well under 5 fF. It is not drawn, so it is not in the design.

The CI run of 9e04502, with attempt 2's bias drawn in the array, reads 1.08 ns
at tt and slow and 0.99 ns at cold and fast, with the line at 0.13 to 0.17 ns.

The bench reads the P side's current alone, so the slow common-mode currents of
the gate nodes after each edge count partly as capacitance: doubling the probe
to 50 mV halves the apparent shortfall at 3.5 ns. Read differentially,
(i_p - i_n)/2, the unit of attempt 1 gives 0.80 ns at tt and 1.24 ns at slow
in a deck of one unit, so the row is missed by the capacitance itself too.

The mean frequency at FINE_FRAC 16 (row dither_mean) was expected to suffer
from the slow rise, but once the dither deck was corrected it met its row
(see below), so the slow rise costs little of the mean. The dither unit now
has the 10 kohm bias of attempt 2.

Carry step on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The carry bench steps FINE from 118 to 138 at 70 ns and back at 115 ns with
100 ps edges into the boundary cells, so bits 2 to 7 change and bit 7 moves
against the rest. The phase error is the offset between lines fitted to the
tank's cycle count over 28 ns before the step and over 28 ns from 5 ns after
the last line has crossed mid-swing, both carried to the mean of the lines'
crossing times. The tank's frequency still drifts by about 1 kHz/ns 150 ns
after the kick, which biases such fits. To check the method, a copy of the tt
run carried a second, static tank at 118 beside the first, and the difference
of the two tanks' cycle counts, free of the drift, gave -3.33 and -2.78
degrees against -3.22 and -2.78 degrees from the single tank, so the bench
keeps one tank (5.5 CPU-minutes at tt against 13 with two). The same check
showed that the fitted frequency change of the single tank is not the step:
631 kHz from the single tank against 466 kHz from the difference, so the bench
prints no step. The lines do not switch together: in an earlier run of the
deck at tt, which stepped at 60 ns, bits 5 and 6 crossed 0.8 ns after the
input edge, bit 7 after 1.8 ns, and bits 2 and 3 only after 5.0 and 5.2 ns,
because their drivers are the smallest. The ideal step is placed at the plain
mean of the six crossings. Weighting each crossing by its line's signed code
change was not tried.

Dithered half step on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first dither deck ran three tanks side by side (FINE 128, FINE 129 and FINE
128 with FINE_FRAC 16) instead of three windows of one tank in sequence,
because the tank's drift after the kick, about 1 kHz/ns, would have moved each
window by about 100 kHz against a step of 25 kHz. It read 0.08 of a step,
because the dither starts only at about 85 ns, three REF cycles after the
reset's release (the REF synchroniser and the fraction's crossing), and the
window began at 45 ns. With a window of 95 to 195 ns and steps of up to 20 ps
it read 0.520 of a step, but the static tanks' difference then wandered from
19 to 7 kHz within the run and the two tanks at FINE 128 parted by up to 48
kHz in 10 ns windows before the dither started, where steps of 10 ps held
them within about 1 kHz. The deck now runs two tanks for 200 ns with steps of
10 ps: a reference at FINE 128, and one driven by the logic at FINE_IN 129
until 60 ns and then at FINE_IN 128 with FINE_FRAC 16. The step is the second
tank's frequency over the reference's in 25 to 58 ns, and the dithered offset
the same in 100 to 195 ns, each fitted from the reference's cycle count read
at the other tank's crossings, so a drift common to both drops out.

The row dither_mean was missed in the first three attempts below, each a
run of this deck at tt:

1. The dither unit as first built, identical to the others with its 40 kohm
   bias: 0.3167 of a step (step 25.98 kHz) on the drawn and extracted array,
   0.4116 on the fine bank's schematic. A line edge moves the unit's gate node
   through the gate capacitance, and the 40 kohm bias returns it with a time
   constant of about 5 ns against a DITHER half period of 7 ns at FINE_FRAC 16.
2. The dither unit's bias cut to 10 kohm (1.2 ns), drawn as four fingers of
   3.32 um in place of six of 6.92 um (9.51 um extracted): 0.4596 on the
   schematic and 0.3482 on the drawn and extracted array. The fine bank's own
   configuration passes with it (steps 20.88 to 38.97 kHz, loss 22.6 to 48.5
   uS), and it stays in the design. Six fingers of 2.17 um failed the kit's
   poly resistor contact rules.
3. DITHER_BAR, the split shunt of the settling attempts, on the schematic:
   0.0956. It restores the gate node but leaves little of the unit's step to
   dither.

The drawn array loses a further 0.1 of a step against the schematic in both
the first and the second attempt. DITHER couples 38.5 fF to LINE[7]'s track,
so each DITHER edge kicks LINE[7] by about 9 mV and bit 7's 256 gate nodes
follow it, and the whole line carries 184 fF in place of the estimated 5 fF.
Shielding DITHER from LINE[7] was to be the next step.

The three attempts were misread, not missed. The reference tank's DIV16
drove a standard-cell buffer while the logic's tank drove only the bridge
into the co-simulation, so the two tanks stood apart by a constant offset c
and the deck read (c + s/2)/(c + s) for a step s. The deck now loads both
tanks alike, holds DITHER_EN low until 85 ns so that the logic's tank sits at
FINE_IN 128 without dither from 64 to 120 ns, and subtracts that window's
offset from the step (25 to 58 ns) and from the dithered reading (130 to
225 ns, after the first DITHER edge at 126.6 ns). The run is 230 ns in place
of 200. ``signoff sim signoff/dco.toml dither --corner tt`` on the drawn and
extracted array then gave an offset of -1.337 kHz, a step of 27.318 kHz and
0.5355 of a step, which meets the row (967.8 s of ngspice analysis). The
dither unit's 10 kohm bias of attempt 2 stays. A run of the same deck at
200 ns, before the windows were moved, read about 0.515 from 130 to 195 ns
(13.39 over 25.98 kHz, with an offset of 0.04 kHz left in). The
pending row's reason, the slow rise spoiling the mean, did not hold: with a
time constant of about 1 ns the unit settles within the 6.5 ns DIV16 period.

Logic of the dither and the deviation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

FINE_FRAC crosses into the DIV16 domain through a held register and a toggle
request with an acknowledgement back, so old and new bits never mix, and at a
data edge the fraction follows FINE by about 3 DIV16 cycles. The deviation
divider multiplies and divides over 113 bits, exact for every legal input:
35 REF cycles from GAIN_LOCK to DEV_VALID at the estimate's channel, 107 after
a channel count, which itself takes 1,037 cycles. A channel count outside 3040
to 4800 (the estimator's plausibility rule at 2^10 cycles) raises DEV_ERROR.

The datapath made the logic about seven times larger, 95,497 um2 of cells
against 13,400, and the stock flow's detailed router did not close at a
placement density of 0.6 (about 5,500 violations after three passes), so the
core utilisation went from 35 to 30 % and the placement density to 0.45. The
flow now takes about 35 minutes on two threads and 23 on four (``make flow``
alone on the machine), against 4.6 before. Its power from
gate-level activity on the routed netlist at typical is 3.33 mW for an
estimation at T = 4096 and 3.32 mW for 50 us of modulation at 1 Mb/s with the
dither running, 1.84 mW of it in the clock tree and 1.44 mW inside the flops,
which is why the two modes read alike. This is ten times the plan's 0.3 mW and
stays open (pending row logic-power). Gating the clock of the divider's
registers, idle but for about 100 REF cycles after each estimate, would remove
most of it.

Crossings of supply, temperature and process
--------------------------------------------

CI's four corners do not reach every combination that the specification's
ranges allow (supply 1.7 to 1.9 V, temperature -10 to 85 C). Before the
corners count as closed, each block's short benches, and the band bench of the
assembly, are run once at the crossings below. The configuration
``crossings/dco_crossings.toml`` sits outside ``signoff/``, so CI never runs
it, and its rows hold each figure to the same limit as the matching row of
``signoff/dco.toml``. You run it with ``make crossings``. The run recorded below was made before the fine
bank was drawn, on its schematic with estimated wire loads. The configuration
now simulates the drawn array, as CI does. On commit febda6e the benches that
hold the fine bank and run in minutes were run again at the five crossings
with ``signoff sim crossings/dco_crossings.toml BENCH --corner ...``, with the
fine bank extracted and the other blocks on their schematics. Every row held.
The start-up bench, which also holds the array, was not run again.

=========  ==================  =============================  ================
Bench      Figure              Worst on the drawn array       Limit
=========  ==================  =============================  ================
band       f_low_ghz           2.283 (ss_rc_low_cold)         at most 2.40
band       f_high_ghz          2.582 (ff_rc_high_hot)         at least 2.48
band       plate_peak_v        1.658 V (ss_rc_low_cold)       at most 1.95 V
gm         ratio               2.21 (ff_rc_high_hot)          at least 2
tuning     lsb_over_fine       0.574 (fast_hot_low_vdd)       at most 1
tuning     msb_over_lsb        0.586 (ss_rc_low_hot)          at most 1
fine       step_min_khz        20.6 (fast_hot_low_vdd)        at least 10
fine       step_max_khz        39.4 (ff_rc_high_cold)         at most 60
settle     tau_ns              1.87 ns (ff_rc_high_hot)       at most 10 ns
=========  ==================  =============================  ================

The first run's fine rows, on the schematic, gave the same figure for the
smallest and the largest step at every crossing (17.7 and 17.8 kHz at
fast_hot_low_vdd and ss_rc_low_cold), which no run has shown since, so
they were taken out of its table. The fine bench was run again at each
crossing on the drawn array (``signoff sim crossings/dco_crossings.toml fine
--corner NAME``, fine bank extracted, about 2.3 CPU-minutes a crossing).
Every step lies inside 10 to 60 kHz, and at every crossing the step furthest
from the mean is the one from code 159 to 160, the carry into bit 5.

================  =================  =================  ===============
Corner            step_min_khz       step_max_khz       Range (MHz)
================  =================  =================  ===============
fast_hot_low_vdd  20.65              21.59              5.325
ss_rc_low_cold    20.80              21.74              5.364
ss_rc_low_hot     20.68              21.62              5.333
ff_rc_high_cold   38.03              39.39              9.787
ff_rc_high_hot    37.75              39.10              9.715
================  =================  =================  ===============

The drawn array lowers both band ends, so the all-zero code's margin at
ss_rc_low_cold grew from 13 to 117 MHz, while the all-ones code's margin at
ff_rc_high_hot fell from 253 to 102 MHz. The rest of this section gives the
first run, on the schematic.

================  =======  ======  ======  ============
Corner            Process  Supply  Temp.   Res and cap
================  =======  ======  ======  ============
fast_hot_low_vdd  ff       1.7 V   85 C    low
ss_rc_low_cold    ss       1.7 V   -10 C   low
ss_rc_low_hot     ss       1.7 V   85 C    low
ff_rc_high_cold   ff       1.7 V   -10 C   high
ff_rc_high_hot    ff       1.7 V   85 C    high
================  =======  ======  ======  ============

The crossing of slow and cold (ss, 1.7 V, -10 C, res and cap high) is CI's
cold corner, so it has no run of its own here.

The figures below come from one run of ``make crossings`` (``signoff run
crossings/dco_crossings.toml -j 3``) on commit 8c6e184, simulated on the
schematic with estimated wire loads. The fine bank is not yet extracted. Every
row was met at every crossing, so no block was changed. The run's lock check
failed, because the locked limits of the fine bank were not yet copied into
the project. That check does not bear on the figures.

================  ====================  ================  =======  =================  ======
Corner            Bench                 Figure            Value    Limit              Result
================  ====================  ================  =======  =================  ======
fast_hot_low_vdd  band                  f_low_ghz         2.313    at most 2.40 GHz   pass
fast_hot_low_vdd  band                  f_high_ghz        3.061    at least 2.48 GHz  pass
fast_hot_low_vdd  band                  plate_peak_v      1.66     at most 1.95 V     pass
fast_hot_low_vdd  gm                    ratio             3.14     at least 2         pass
fast_hot_low_vdd  startup               t80_ns            49.3     at most 200 ns     pass
fast_hot_low_vdd  startup               div16_ns          49.5     at most 200 ns     pass
fast_hot_low_vdd  loop                  phase_margin_deg  90.8     at least 45 deg    pass
fast_hot_low_vdd  divider               div_ratio         16.0000  15.99 to 16.01     pass
fast_hot_low_vdd  divider (swing=1e-6)  div16_edges       0        at most 0          pass
fast_hot_low_vdd  tuning                lsb_over_fine     0.68     at most 1          pass
fast_hot_low_vdd  tuning                msb_over_lsb      0.59     at most 1          pass
fast_hot_low_vdd  settle                tau_ns            1.69     at most 10 ns      pass
ss_rc_low_cold    band                  f_low_ghz         2.387    at most 2.40 GHz   pass
ss_rc_low_cold    band                  f_high_ghz        3.178    at least 2.48 GHz  pass
ss_rc_low_cold    band                  plate_peak_v      1.70     at most 1.95 V     pass
ss_rc_low_cold    gm                    ratio             3.96     at least 2         pass
ss_rc_low_cold    startup               t80_ns            50.9     at most 200 ns     pass
ss_rc_low_cold    startup               div16_ns          55.5     at most 200 ns     pass
ss_rc_low_cold    loop                  phase_margin_deg  61.7     at least 45 deg    pass
ss_rc_low_cold    divider               div_ratio         16.0000  15.99 to 16.01     pass
ss_rc_low_cold    divider (swing=1e-6)  div16_edges       0        at most 0          pass
ss_rc_low_cold    tuning                lsb_over_fine     0.67     at most 1          pass
ss_rc_low_cold    tuning                msb_over_lsb      0.59     at most 1          pass
ss_rc_low_cold    settle                tau_ns            1.60     at most 10 ns      pass
ss_rc_low_hot     band                  f_low_ghz         2.353    at most 2.40 GHz   pass
ss_rc_low_hot     band                  f_high_ghz        3.120    at least 2.48 GHz  pass
ss_rc_low_hot     band                  plate_peak_v      1.70     at most 1.95 V     pass
ss_rc_low_hot     gm                    ratio             3.21     at least 2         pass
ss_rc_low_hot     startup               t80_ns            54.9     at most 200 ns     pass
ss_rc_low_hot     startup               div16_ns          53.9     at most 200 ns     pass
ss_rc_low_hot     loop                  phase_margin_deg  73.1     at least 45 deg    pass
ss_rc_low_hot     divider               div_ratio         16.0000  15.99 to 16.01     pass
ss_rc_low_hot     divider (swing=1e-6)  div16_edges       0        at most 0          pass
ss_rc_low_hot     tuning                lsb_over_fine     0.67     at most 1          pass
ss_rc_low_hot     tuning                msb_over_lsb      0.59     at most 1          pass
ss_rc_low_hot     settle                tau_ns            1.78     at most 10 ns      pass
ff_rc_high_cold   band                  f_low_ghz         2.034    at most 2.40 GHz   pass
ff_rc_high_cold   band                  f_high_ghz        2.773    at least 2.48 GHz  pass
ff_rc_high_cold   band                  plate_peak_v      1.61     at most 1.95 V     pass
ff_rc_high_cold   gm                    ratio             2.97     at least 2         pass
ff_rc_high_cold   startup               t80_ns            50.6     at most 200 ns     pass
ff_rc_high_cold   startup               div16_ns          52.2     at most 200 ns     pass
ff_rc_high_cold   loop                  phase_margin_deg  91.4     at least 45 deg    pass
ff_rc_high_cold   divider               div_ratio         16.0000  15.99 to 16.01     pass
ff_rc_high_cold   divider (swing=1e-6)  div16_edges       0        at most 0          pass
ff_rc_high_cold   tuning                lsb_over_fine     0.52     at most 1          pass
ff_rc_high_cold   tuning                msb_over_lsb      0.47     at most 1          pass
ff_rc_high_cold   settle                tau_ns            1.07     at most 10 ns      pass
ff_rc_high_hot    band                  f_low_ghz         2.010    at most 2.40 GHz   pass
ff_rc_high_hot    band                  f_high_ghz        2.733    at least 2.48 GHz  pass
ff_rc_high_hot    band                  plate_peak_v      1.60     at most 1.95 V     pass
ff_rc_high_hot    gm                    ratio             2.33     at least 2         pass
ff_rc_high_hot    startup               t80_ns            51.0     at most 200 ns     pass
ff_rc_high_hot    startup               div16_ns          47.0     at most 200 ns     pass
ff_rc_high_hot    loop                  phase_margin_deg  92.9     at least 45 deg    pass
ff_rc_high_hot    divider               div_ratio         16.0000  15.99 to 16.01     pass
ff_rc_high_hot    divider (swing=1e-6)  div16_edges       0        at most 0          pass
ff_rc_high_hot    tuning                lsb_over_fine     0.52     at most 1          pass
ff_rc_high_hot    tuning                msb_over_lsb      0.47     at most 1          pass
ff_rc_high_hot    settle                tau_ns            1.78     at most 10 ns      pass
================  ====================  ================  =======  =================  ======

These are the narrowest margins of the run, beside the worst figure of CI's
four corners:

- The all-zero code runs at 2.387 GHz at ss_rc_low_cold, 13 MHz under the
  2.40 GHz limit, against 2.337 GHz at CI's fast corner. Slow devices raise it
  by 40 MHz over fast_hot_low_vdd, and cold by 34 MHz more. This margin must be
  checked again on the extracted fine bank.
- The all-ones code runs at 2.733 GHz at ff_rc_high_hot, against 2.775 GHz at
  CI's slow corner.
- The smallest fine step on the drawn array is 20.6 kHz at fast_hot_low_vdd,
  from the fine bench's run at each crossing given above.
- The negative conductance is 2.33 times the tank loss at ff_rc_high_hot,
  where the all-zero code sits at 2.02 GHz and the tank loss is 2.65 mS. The
  row's own check at CI's slow corner gives 2.24 in its worst mismatch sample.

The divider_ratio row of this run was taken from a 2.4 GHz drive only. At
ss_rc_low_cold the all-ones code ran at 3.18 GHz on the schematic, and no row
of this run divided at that frequency. The row now runs at 2.4 and 2.9 GHz. The start-up bench shows DIV16 at the tank frequency over 16 at the
mid code (2.73 GHz at ss_rc_low_cold).

The settle bench finds the 1 % point on the grid of its probe period (0.41
ns), so tau_ns moves in steps of 0.089 ns. This is why ss_rc_low_hot and
ff_rc_high_hot both read 1.78 ns.

Band top at ff_hot
   The locked limits now hold the crossing ff_rc_high_hot as CI's corner
   ff_hot (ff, 1.7 V, 85 C, resistors and capacitors high) for the band,
   tuning and fine rows. On commit 9f0ab38 ``signoff sim signoff/dco.toml
   BENCH --corner ff_hot`` gave, with the fine bank extracted and the rest on
   the schematic with its wire loads:

   ========  ==================  ===========  ===================
   Bench     Figure              ff_hot       Limit
   ========  ==================  ===========  ===================
   band      f_low_ghz           1.8924       at most 2.40 GHz
   band      f_high_ghz          2.4545       at least 2.48 GHz
   tuning    lsb_over_fine       0.481        at most 1
   tuning    msb_over_lsb        0.457        at most 1
   fine      step_min_khz        37.36        at least 10 kHz
   fine      step_max_khz        38.89        at most 60 kHz
   ========  ==================  ===========  ===================

   The band top misses by 1.0 %. Cause: the wire loads and the drawn array
   took the all-ones code down after the first crossings table on the drawn
   array was made (2.582 GHz there on febda6e), and at ff_hot, by the locked
   limits' own comment, the MOS capacitance rises while the MIMs sit at their
   high corner, so this corner now runs 1.2 % under slow (2.4841 GHz in the
   CI run of 57355b5). Fix: not built yet. The band bottom has 240 MHz of
   margin at fast, so the whole band can rise by the 1.1 % needed, through
   less fixed capacitance on the tank or a smaller coil; the fine, LSB and MSB
   steps and the negative conductance at slow move with it and must be run
   again. The row stands on ``signoff/pending`` with no attempt recorded yet.
