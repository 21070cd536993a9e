Design review
=============

The plan was reviewed before design work began, and each later change to the
architecture was reviewed again before it was built. Every finding below has
a test or a run that covers it, or says plainly that its coverage comes later.
Rows, benches and figures are those of ``signoff/dco.toml``. "Every corner"
means tt, slow, cold and fast, and for the band, tuning and fine rows also
ff_hot, where band_high is not met yet (design notes, Band top at ff_hot).

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fine unit of one 1 x 1 um MIM on an 8 um2 gate steps about 195 kHz, and the fine range is about 50 MHz
     - high
     - Shunt MIM of 53 fF on each gate node, sized from one AC run of a single unit at both line levels
     - Rows fine_step_min and fine_step_max at every corner and in 30 samples (schematic now, extracted later); bench fine_unit, recorded in the design notes
   * - R2
     - gmn + gmp of 11 mS gives a loss ratio under 2 at slow and the all-zero code
     - high
     - Tail of 1.75 mA for 14 mS at slow, power rebudgeted
     - Row negative_gm (30 samples at slow, all-zero code); row power
   * - R3
     - The 1 x 1 um MIMs of the fine bank move 31 % at the cap corners and pull f_high under 2.48 GHz
     - high
     - Range of 2.15 to 2.76 GHz or wider at typical, bank off state at most 300 fF
     - Rows band_low and band_high at every corner
   * - R4
     - A stopped DCO hangs the FSM or gives a wrong lock
     - high
     - Waits counted in REF cycles, asynchronous counter clear, count range check
     - Logic bench cases with DIV16 held low and DIV16 stopping mid-mask
   * - R5
     - A short mask gives N_max below N_min and an unsigned DELTA_N wraps
     - medium
     - Signed 18-bit DELTA_N, EST_ERROR when T >= 2^12 and DELTA_N <= 0
     - Logic bench cases with N_max below, equal to and above N_min at T = 1, 2^12 and 2^15
   * - R6
     - A 17-bit count wraps at T = 2^15 above 2.56 GHz
     - medium
     - Sticky overflow bit sets EST_ERROR
     - Logic bench overflow case
   * - R7
     - Short masks cannot see the fine range, so a dead bank still locks
     - medium
     - Tank frequency from the OUTP and OUTN crossings inside each mask
     - Row sequence_fine_range at typical
   * - R8
     - The CPU budget left out the model bench and the faults
     - medium
     - Kicked transients of at most 80 ns
     - Wall time and each bench's CPU time in the README; the model bench prints its own CPU time
   * - R9
     - Across the 127/128 carry the bank briefly sits at the AND of the two codes
     - low
     - tau <= 10 ns with the driver, shunt MIM
     - Row fine_settle covers bit 7 alone; the 118/138 toggling transient comes with the modulation work
   * - R10
     - The buffer is a self-biased feedback amplifier
     - low
     - Rows for its start-up and its loop's phase margin
     - Rows buffer_startup and buffer_stability

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Shared gate nodes wired differently per bit make the 127 to 128 step miss its limits after layout
     - high
     - Every fine unit has its own gate node and 40 kohm bias resistor, and only lines and rails run between units
     - Rows fine_step_min and fine_step_max and their 30-sample rows on the extracted array, and row fine_step of ``signoff/fine_bank.toml`` on every one of the 255 steps of the drawn array, with its DRC and LVS
   * - C2
     - A START held high restarts the FSM every cycle, and a stale GAIN_LOCK survives a new START
     - medium
     - START synchronised and acted on at its rising edge, flags cleared there and exactly one set at the end
     - Logic bench cases: second estimation, START held high, START held through reset, restart mid-sequence
   * - C3
     - No block drives the heavy FINE lines, so bit 7 settles in tens of ns
     - medium
     - Leaf fine_driver between the logic and the bank, used in every whole-circuit bench
     - Row fine_settle at every corner, on the bank's capacitance with the driver
   * - C4
     - No configuration checks DRC and LVS of the drawn fine bank
     - medium
     - A configuration of kind analog for the fine bank, with the dco benches using its extracted netlist
     - ``signoff/fine_bank.toml`` with its DRC, LVS and extraction checks, and the planted layout fault unit_on_wrong_line that LVS must catch

Changes to the architecture
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A 64 kohm unit resistor leaves 0.4 ns of the 10 ns budget for the line, and the line voltage hides the gate-node tail
     - medium
     - 40 kohm per unit, the budget split 6 ns for the gate node and 2 ns for the line, settling read on the capacitance
     - Row fine_settle, read from the demodulated bank capacitance
   * - A2
     - res_high_po of 40 kohm is 38 um of poly in each unit
     - low
     - None yet. res_xhigh_po was not taken, because it loses its temperature coefficient in ngspice and can give a false operating point
     - Comes with the layout
   * - A3
     - A whole-tank transient costs about 8 ms a point for the bank alone, seven times the plan's figure
     - medium
     - Steps of at most 5 ps for frequencies and 20 ps for counts and start-up, 50 ps noise samples, trtol kept at 7 beside the logic; measured CPU times recorded
     - Wall time and bench CPU times in the README
   * - A4
     - START held through reset starts an estimation
     - low
     - START synchroniser and edge register preset to 1
     - Logic bench case START held through reset
   * - A5
     - MASK_CYCLES changed between the masks gives a wrong lock
     - low
     - MASK_CYCLES captured at the START edge
     - Logic bench case MASK_CYCLES changed mid-sequence
   * - A6
     - Flags from the last estimation stay for 2 to 3 REF cycles after START
     - low
     - START high and low for at least 2 REF cycles, and the modem waits for both flags low first
     - Datasheet
   * - A7
     - An off bank unit's plates reach 2.5 V at fast against a 1.95 V oxide limit
     - high
     - Plate bias from VMID at 0.65 VDD. It holds once the plates have settled; after EN at a 1.9 V supply they still exceed 1.95 V
     - Own rows bank_plate_stress and bank_switch_stress at every corner, from the plates bench, settled under both band ends' swing. No bench reads the plates after EN
   * - A8
     - Without the co-simulation, DIV16 drives nothing
     - low
     - Boundary standard cells inside the assembly
     - Every bench of the assembly
   * - B1
     - The pfet enable switch stalls the tail gate, and the core never starts at cold
     - high
     - Transmission gate
     - Rows startup and buffer_startup at every corner, from EN low
   * - B2
     - The line driver was a SPICE leaf, outside the xschem build
     - medium
     - Redrawn in xschem
     - Build from source in CI

Review of the first cut
-----------------------

The first cut was read as a design review, and the crossings of supply,
temperature and process that CI's corners leave out were run once outside CI
(``make crossings``, on the schematic before the fine bank was drawn). No row
was missed at a crossing, so the table below holds the review's findings and
the failures met while the fine bank was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The start-up bench's .noise took its operating point from ngspice's transient fallback at tt, cold and fast, which is the disabled core, so the seeded noise was about three times too small
     - medium
     - A noiseless 10 Gohm rshunt defines the divider's leakage-held nodes, so Newton converges on the enabled core, and the bench prints that operating point
     - Rows startup and buffer_startup at every corner, and signoff's note on an operating point from the fallback
   * - D2
     - Row negative_gm is stated for the worse band end, but the gm bench measured the all-zero code alone
     - medium
     - Both codes are swept on the same sample and ratio is the lower, and a band end without exactly one resonance in the sweep stops the run
     - Row negative_gm, 30 samples at slow (2.24 at the all-zero code, 4.77 at the all-ones code)
   * - D3
     - The divider at rest was judged without mismatch, and at cold one of 30 samples counts 7 DIV16 edges with no tank swing
     - high
     - A weak pull-up on each TSPC stage's q in tspc_div16, after five buffer changes and a keeper had failed
     - Own row divider_rest_mismatch, 30 samples at tt and cold, and the fault buffer_unskewed against row divider_rest
   * - D4
     - The fine bank's schematic was written by a script and checked against it by a test, so the schematic was not the source that a designer edits
     - low
     - The schematic is edited in xschem as it stands, and the writer and its test are gone
     - Build from source in CI (``make netlist``) and the LVS match of the drawn array
   * - D5
     - CI took 31.1 minutes, because the 17.5-minute sequence run was listed last and started 12 minutes in
     - medium
     - The two configurations run side by side. Listing the whole-circuit benches first did not help, because signoff starts its runs in the order of the locked rows. With the extracted fine bank CI took 68.5 minutes, so the aim is missed and stands in the pending list
     - CI's wall time and each bench's CPU time, recorded in the README
   * - D6
     - Row C1 of this table carried stray text
     - low
     - Mended
     - Reading this table
   * - D7
     - With the fine bank extracted, its tank rails, stubs and gate couplings added 287 fF differential at slow, and the all-ones code ran at 2.417 GHz against the 2.48 GHz limit
     - high
     - Row pairs about shared 0.3 um rails, the series MIM against the rail, no tank metal over the line tracks, both spines at one edge. The array's capacitance at code 255 at slow fell from 707.5 to 530.4 fF (420.9 fF on the schematic)
     - Rows band_high and band_low at every corner on the extracted array
   * - D8
     - The extracted array's coupling capacitors made the whole-circuit transients 2 to 3.5 times slower, which put CI's longest run near 50 minutes
     - medium
     - KLU in the whole-circuit transients, and in the start-up transient after its .noise
     - CI's wall time and each bench's CPU time, recorded in the README

Logic through the stock flow
----------------------------

The logic is placed and routed by the kit's stock OpenROAD flow (``make
flow``, sky130hd) and timed at its slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a 5 % derate, REF at 40 MHz and DIV16 at
3.0 GHz / 16. The rows below cover its constraints.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Timed as ordinary REF-to-DIV16 paths, the CNT_MASK and counter-clear crossings give false setup and recovery misses, while a clock group would also hide any new crossing
     - medium
     - False paths from REF only to the D pin of the mask synchroniser's first stage and to the clear pins of the release synchroniser
     - Rows flow_setup and flow_hold (0.69 ns setup at slow, 0.17 ns hold at fast)
   * - E2
     - COUNT and OVERFLOW reach the REF domain with no synchroniser, and a full false path would leave them unbounded
     - medium
     - A maximum delay of one REF period from DIV16 to REF without clock latency and no hold check, because the estimator reads the count three REF cycles after the mask closes
     - Row flow_setup (16.9 ns of slack on that group at slow)
   * - E3
     - Timed at the nominal 2.44 GHz / 16, the counter's carry could miss at the fastest tank that still passes the count check
     - high
     - DIV16 timed at 3.0 GHz / 16 (5.333 ns), the highest rate that the count range accepts. The ripple-carry adder map missed it by 1.10 ns at slow and is not used
     - Row flow_setup
   * - E4
     - The flow repairs a single corner unless told otherwise, and its merged worst slack does not name the corner
     - medium
     - CORNERS = slow fast with a hold margin of 0.1 ns, and a report of each corner's setup and hold slack after the final report, from which the bench takes the worst
     - Rows flow_setup and flow_hold, and the tests of ``measure/flow.py``
   * - E5
     - FINE<7:0> is timed without the boundary buffers that it drives
     - low
     - Each FINE port is loaded with 2.26 fF, the largest input capacitance of sky130_fd_sc_hd__buf_1 at either corner, and every input is driven by that cell
     - Row flow_setup (13.8 ns of slack on the REF group at slow, through FINE_IN to FINE)
   * - E6
     - No case of the logic testbench put a count on a plausibility bound, so a ceiling compared with >= passed it
     - medium
     - Cases with counts on and just past each bound, at T = 16 and T = 32
     - Row logic_bench and the planted fault count_ceiling_inclusive

Model bench
-----------

The model bench was reviewed as it was built. Its codes, calibration and
runs are described in the design notes under the tank model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A code set inside a running transient reads the bank plates still drifting from the code before, 0.65 % at the all-ones code
     - high
     - Each of the six codes is a kicked transient from its own operating point, in one ngspice session, measured from 12 to 20 ns
     - Row model_agreement at every corner
   * - M2
     - The core's large-signal capacitance grows by about 40 fF over the band's swings, so a constant fixed part misses the band ends by 1 to 1.7 %
     - high
     - The core's describing function from a driven run of dco_core, each code's swing from the conductance balance, and a fixed capacitance and conductance calibrated at MSB 8, LSB 16, FINE 128
     - Row model_agreement at every corner, and the model's tests against a known tank and core
   * - M3
     - The calibration code could be one of the compared codes and hide its own error
     - medium
     - Calibration at MSB 8, LSB 16, FINE 128, compared codes (0, 0, 0), (3, 20, 64), (10, 8, 192), (13, 24, 32) and (15, 31, 255), none with FINE = 128
     - The model bench's tests
   * - M4
     - A 10 ps step reads the all-ones code 0.36 % low and the all-zero code 0.11 % low, which moves the comparison by 0.2 %
     - medium
     - 5 ps in the model's transients
     - Row model_agreement, and the extrapolated error recorded in the design notes
   * - M5
     - ngspice has no periodic noise analysis, so a phase-noise figure from .noise could be read as a simulation result
     - low
     - The Leeson figure is named an estimate wherever it is given, and its row is a stretch row
     - Row phase_noise (stretch)
   * - M6
     - A bank that is linear in AC but not under the swing passes every AC row
     - medium
     - Planted fault lsb_switch_on_outp, the drain of LSB bit 4's switches on OUTP
     - Row model_agreement under the fault at every corner

Review of the divider, model and flow changes
---------------------------------------------

A reviewer who had no part in them read the divider's pull-ups, the model
bench and the flow's constraints as drafts, before they were merged, and ran
decks of its own. It found no fault in the flow's constraints.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The pull-ups hold the divider still only while CLK rests below about 0.74 V at cold. Over 3000 operating points the buffer's rest level reached 0.91 V, and 6 of the 9 highest seeds counted 1 to 3 DIV16 edges in 40 ns, about 0.2 % of parts
     - medium
     - None yet. Such a rate lies far below the count floor, so the estimator sets EST_ERROR. A lower rest level needs the buffer's first-inverter ratio changed
     - Own row divider_rest_mismatch (30 samples, which cannot see 0.2 %), and the note on the divider at rest
   * - K2
     - The divider at cold with 0.3 V of swing read no division at 2.75 and 2.9 GHz in the reviewer's own deck
     - medium
     - None. The divider bench at cold, 2.9 GHz and 0.3 V gave a ratio of 16 in 30 samples on the merged commit. The difference was not traced
     - Bench divider with ``--at fin=2.9e9 --at swing=0.3`` at cold, outside CI
   * - K3
     - Row model_agreement barely sees a wrong fine step, because the bank moves each compared code by 0.05 to 0.22 %. At slow the row passes for a model step from 0 to 1.6 times the true one
     - medium
     - None yet. Proposed: compare FINE 0 and 255 at one coarse code, and an own row on the fine range, model against transistors
     - Row sequence_fine_range at tt (a window of 6 to 1) only
   * - K4
     - The plan's CPU rate of 1.2 ms a time point is about 15 times low. The model bench took about 17 ms a point with the extracted array
     - low
     - CI time is planned from the measured times of each bench
     - Row ci-wall-time in the pending list and the CPU times in the README

Review of the drawn array's metal and the wire loads
----------------------------------------------------

The drawn array was extracted with its wire resistance, and the estimated
wire loads, the divider's clock, the bank plates and the tail mirror were
read against runs of the built design. The rows below are that review's
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Extracted with resistance, the array's 127 to 128 step is -262 kHz at tt and -172 kHz at fast, because each array row held one side and a line track carried its units' RF current along up to 16 columns to the spine, where P and N currents first met
     - high
     - Rows pair across their VSS edge, a P row facing an N row with the same bits, and each unit's drain strap joins the facing unit's across that edge, so the two sides' currents close locally. The 127 to 128 step at tt is now 29.1 kHz, and all 255 steps run 28.1 to 29.6 kHz
     - Row fine_step of ``signoff/fine_bank.toml`` on the RC netlist at every corner, read from the differential current
   * - W2
     - The array's 0.3 um metal4 rails and its spines add 154 to 181 uS of differential tank loss at slow and 1.98 GHz, which the capacitance-only netlist of the whole-circuit benches leaves out, and the gm row's worst sample falls from 2.13 to 2.00
     - high
     - Rails of 1.2 um metal4 and both spines of 6 um metal5, which bring the array's loss to 22.5 to 48.2 uS. The gm bench holds 60 uS across the array's spines, the loss row's bound, because its capacitance-only netlist has no rail resistance
     - Own row fine_loss of ``signoff/fine_bank.toml`` (at most 60 uS at every corner), and row negative_gm with that bound in the tank
   * - W3
     - The estimated wire loads carry no resistance, and wire_core gives 15 fF for 300 um of metal4 a side, below Magic's own 24.5 fF at 1 um width
     - high
     - Every rail that carries tank current is a pi section with Magic's resistance and capacitance, the coil's rails on metal5 40 um wide (0.218 ohm and 99 fF a side) and the MSB bank against the core. That took the worst sample to 1.78, and a tail of 182 fingers against 140 and MSB switches of 20 um against 16 brought it back to 2.23 on the old array and 2.20 on the redrawn one (CI run of 1dff25a)
     - Row negative_gm (30 samples at slow) and rows band_low and band_high at every corner
   * - W4
     - The divider bench left out the 3 fF clock wire of the assembly. With it, at cold and 0.3 V of swing, DIV16 stops at 2.75 and 2.9 GHz, inside the tuning range that a loop or a modem may use
     - high
     - None needed in the circuit. The tank gives the buffer about 0.63 V a side at the band top, and the bench now carries the assembly's wires and runs 0.4 V a side, under the smallest swing in the band. The divider reaches at least 3.35 GHz at every corner there
     - Own row divider_ratio at 2.4 and 2.9 GHz at every corner
   * - W5
     - The band bench read the bank plates' peak in the last nanosecond of 80 ns while VMID still settled, so 1.787 V at fast was low (1.859 V once settled), and the on switches' gate-source voltage of 1.94 V was not read
     - medium
     - A deck of the MSB and LSB banks alone runs 400 ns under the tank node's largest excursion read on the band deck at fast, and takes the settled peak of the last 20 ns. The worst plate is 1.844 V and the worst on switch's gate-source voltage 1.907 V, both at fast
     - Rows bank_plate_stress and bank_switch_stress at every corner (bench plates)
   * - W6
     - The tail mirror was described as a ratio of 70, but the tail sits at 0.2 to 0.67 V against the reference near 1.1 V and gives 57 to 64 times the reference
     - low
     - The tail is now 182 fingers against the reference's 2, a nominal ratio of 91. Its real ratio, 72 at cold to 82 at fast, is given in the schematic and the design notes
     - Row power at typical and row negative_gm at slow
   * - W7
     - The counter deck ran 450 ns for a 100 ns mask and the sequence deck 800 ns for two, because START rose at 86 ns and each deck ran well past its last reading
     - medium
     - The first REF edge follows a shorter reset at 2.5 ns, START rises at 65 ns, the earliest that the reset and START synchronisers take as an edge, the counter deck stops 7.5 ns after its reading (385 ns) and the sequence deck 22.5 ns after GAIN_LOCK (725 ns)
     - Rows counter, power, sequence, sequence_lock and sequence_fine_range, and the CPU times in the README
   * - W8
     - Magic's capacitance in the wire loads (48 fF differential more than the old estimate), the array's wider rails (30 fF more at slow) and the wider MSB switches lower the all-ones code at slow to 2.486 GHz, 0.25 % above the 2.48 GHz row
     - medium
     - None yet. The coil's rails are the largest share, and narrowing them costs loop gain, so the margin is to be won back when the core and banks are drawn
     - Row band_high at every corner

Review of the dither and direct modulation
------------------------------------------

The dither of the fine bank and the direct modulation from the estimate were
reviewed as a plan before they were built (N1 to N5), and the review of the
logic and the model that came with them added the repairs L1 to L8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - An estimate made at 2.402 GHz and used at 2.480 GHz gives a deviation 10 % high, because the step scales with the cube of the frequency and the logic never sees the channel
     - high
     - The estimate keeps its centre count S = N_max + N_min. A changed channel word (MSB, LSB or FINE_IN) clears DEV_VALID, the logic counts once over 2^10 REF cycles and recomputes DEV_CODE with the cube of the count ratio, in one rounding
     - Own row deviation_accuracy (model, every corner, at the estimate's channel and 80 MHz either side); logic bench cases for a channel change and for DEV_CODE against exact quotients with channel counts (row dev_code_exact)
   * - N2
     - An estimate with T = 4 and DELTA_N = 1 gives DEV_CODE 13 with no error
     - high
     - T is latched with DELTA_N, and below T = 2^14 no DEV_CODE is given and DEV_ERROR rises
     - Logic bench cases at T = 4, 2^11, 2^13, 2^14 and 2^15 (rows logic_bench and dev_code_exact)
   * - N3
     - With DATA_EN held through an estimation the first symbols carry DEV_CODE 0 or a stale one, and a later change of DEVIATION is never picked up
     - medium
     - DEV_VALID rises when the divider finishes and falls at START, reset and any change of DEVIATION, which starts a new division. Modulation waits for DEV_VALID
     - Logic bench cases: DATA_EN held through an estimation, DEVIATION changed during modulation, START during modulation (row logic_bench)
   * - N4
     - The new transistor rows would add about 445 CPU-minutes at the plan's rate
     - medium
     - The carry step runs about 160 ns at tt and slow only, and the dithered half step once at tt with two tanks side by side. Every new transient's CPU time is in the README
     - CI's wall time and each bench's CPU time in the README; pending row ci-wall-time
   * - N5
     - DITHER drawn like LINE[0], a track in all 32 rows, carries about 0.6 pF, so with bit 0's driver it settles in about 4 ns against a DIV16 period of 6.5 ns
     - medium
     - The ninth track runs in every row but is tied to VSS except in the two dither rows, and DITHER has bit 4's output stage. The line settles with a time constant of 0.13 to 0.16 ns, but the dither unit's capacitance takes 0.99 to 1.08 ns over the corners with its 10 kohm bias (CI run of 9e04502), set by the unit's gate node after a rising line (R9)
     - Own row dither_settle at every corner (pending, with its attempts in the design notes) and own row dither_mean, the mean frequency at FINE_FRAC 16 on transistors
   * - L1
     - The 22-bit plausibility comparators hang on the live count bus and toggle at the DIV16 rate through every mask
     - medium
     - The counts are judged once they are held, after the mask has closed
     - Row logic_bench (the count range cases), and the logic's power from gate-level activity in the README
   * - L2
     - The REF to DIV16 crossings carry full false paths, which remove every bound
     - medium
     - Each crossing, the new ones of FINE_FRAC, DITHER_EN and the modulated fraction included, is bounded with ``set_max_delay -ignore_clock_latency`` and cut for hold only
     - Rows flow_setup and flow_hold
   * - L3
     - N_max is captured on the REF edge that launches the counter clear, a hold race through asynchronous arcs that no timing check sees
     - medium
     - The clear leaves one REF cycle after N_max is taken
     - Logic bench case that checks the order (row logic_bench)
   * - L4
     - The flow times ss_100C_1v60 and ff_n40C_1v95 only, while the cold library at 1.6 V is up to 24 % slower
     - medium
     - Every flow run also reports its slacks at ss_n40C_1v60
     - The flow bench's log, and the rows of setup and hold slack, which take the worst of the three corners
   * - L5
     - The reset test's sample after release with inputs at X is taken before REF has toggled, so the logic is still in reset
     - medium
     - The sample is taken after 20 REF cycles
     - Row logic_reset
   * - L6
     - Neither model row sees an error of the model's fine step
     - medium
     - Two kicked transients at FINE 0 and 255 give the transistors' fine range at one coarse code
     - Own row fine_range_agreement at every corner (at most 2 %)
   * - L7
     - The model's core deck holds the tank's common mode on a typed-in 2 pF, which moves the band-end error by about 0.1 %
     - medium
     - The core's common mode floats on the tank's common-mode capacitance read while the tank swings (2.20 to 2.99 pF), which agrees with an AC run within 0.3 %. With it alone the model missed at cold (0.548 %), so the model also takes the frequency shift of the core's third harmonic (design notes, Tank model)
     - Row model_agreement at every corner
   * - L8
     - The planted fault lsb_switch_on_outp was caught only because the model's AC runs biased the tank at VDD/2 rather than at its own level
     - medium
     - The AC runs take the banks at the tank's mean level in the calibration transient (0.59 to 0.61 V). The fault is still caught, now because bit 4's switch conducts over the swing: in the CI run of 9e04502 freq_error_pct was 0.757 % at tt, 0.974 % at slow and 1.124 % at cold against 0.5 %. At fast the model bench stopped there with a math domain error (its DEV_CODE of 368 toggles FINE_FRAC between equal fractions, so the dither noise at 1 MHz is nil and its logarithm failed); the bench now gives that fraction minus infinity, and in the CI run of 16fa9f1 the fault gave 0.757, 0.974, 1.124 and 0.512 % at tt, slow, cold and fast
     - Planted fault lsb_switch_on_outp on row model_agreement
