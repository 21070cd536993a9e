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
   inverters were doubled to 2 and 4 um, which gives a rail-to-rail CLK and
   raises the phase margin at cold from 59 to 70 degrees.

DIV16 running free without a tank swing
   The first CI run's start-up plot showed DIV16 toggling near 140 MHz before
   the tank had started. Both buffer inverters had the same trip point, so with
   no swing CLK rested near mid-rail, and the TSPC stages then run as a ring.
   A stopped oscillator would thus count like a tank at 2.2 GHz, inside the
   logic's plausibility range. The second inverter is now skewed (pfet 2 um,
   nfet 2.5 um), so CLK rests at 0.22 V at typical and the divider holds. The
   first skew tried (1.5 and 3 um) stopped the divider at cold, 2.9 GHz and
   0.3 V of swing. The own row divider_rest now counts DIV16 edges with no
   swing. The rest level sits about 80 mV below the second inverter's trip
   point at typical, and its spread over mismatch has not been simulated.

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
   With EN low the tail is off and the tank nodes have no DC path but leakage,
   so the start-up bench's operating point converges only through ngspice's
   transient fallback, as signoff notes. The tank then sits near ground, as it
   would on silicon, and the 10 ns before EN let every node settle.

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
   of at most 5 ps and the counting benches 10 ps.

Crossings of supply, temperature and process
--------------------------------------------

CI's four corners do not reach every combination that the specification's
ranges allow (supply 1.7 to 1.9 V, temperature -10 to 85 C). Before the
corners count as closed, each block's short benches, and the band bench of the
assembly, are run once at the crossings below. The configuration
``crossings/dco_crossings.toml`` sits outside ``signoff/``, so CI never runs
it, and its rows hold each figure to the same limit as the matching row of
``signoff/dco.toml``. You run it with ``make crossings``.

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
fast_hot_low_vdd  fine                  step_min_khz      17.7     at least 10 kHz    pass
fast_hot_low_vdd  fine                  step_max_khz      17.7     at most 60 kHz     pass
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
ss_rc_low_cold    fine                  step_min_khz      17.8     at least 10 kHz    pass
ss_rc_low_cold    fine                  step_max_khz      17.8     at most 60 kHz     pass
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
ss_rc_low_hot     fine                  step_min_khz      17.7     at least 10 kHz    pass
ss_rc_low_hot     fine                  step_max_khz      17.7     at most 60 kHz     pass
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
ff_rc_high_cold   fine                  step_min_khz      36.2     at least 10 kHz    pass
ff_rc_high_cold   fine                  step_max_khz      36.2     at most 60 kHz     pass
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
ff_rc_high_hot    fine                  step_min_khz      35.9     at least 10 kHz    pass
ff_rc_high_hot    fine                  step_max_khz      35.9     at most 60 kHz     pass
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
- The smallest fine step is 17.7 kHz at fast_hot_low_vdd, against 18.1 kHz at
  CI's fast corner.
- The negative conductance is 2.33 times the tank loss at ff_rc_high_hot,
  where the all-zero code sits at 2.02 GHz and the tank loss is 2.65 mS. The
  row's own check at CI's slow corner gives 2.24 in its worst mismatch sample.

The divider_ratio row is taken from a 2.4 GHz drive only. At ss_rc_low_cold
the all-ones code runs at 3.18 GHz, and no row of this run divides at that
frequency. The start-up bench shows DIV16 at the tank frequency over 16 at the
mid code (2.73 GHz at ss_rc_low_cold).

The settle bench finds the 1 % point on the grid of its probe period (0.41
ns), so tau_ns moves in steps of 0.089 ns. This is why ss_rc_low_hot and
ff_rc_high_hot both read 1.78 ns.
