# mustune-dco

mustune-dco is a 2.4 GHz LC digitally controlled oscillator for the FSK
transmitter of a low-power SKY130 radio. It measures its own fine-bank step:
the divided output is counted over a mask of reference cycles, once with the
fine code all high and once all low, and the count difference gives the step
as 16·ΔN/(255·T). The modem then sets the fine code for its data deviation
without a loop.

```
 IBIAS  EN                                          coil 4.0 nH, Q 10 (model, off core)
   |    |                                            OUTP o----UUUU----o OUTN
 +-+----+-----------------------------------------------+----------------+--+
 | dco_core: PMOS mirror tail, LVT PMOS and NMOS cross-coupled pairs       |
 +-------------------------------------------------------------------------+
   tank P/N --+-- msb_bank   MSB<3:0>  switched MIM pairs, plates biased from VMID
              +-- lsb_bank   LSB<4:0>  switched MIM pairs, plates biased from VMID
              +-- fine_bank  255 units a side: series MIM, own gate node with shunt MIM and bias
              |       ^ lines, DITHER
              |   fine_driver <-- boundary buffers <-- FINE<7:0>, DITHER (dither accumulator on DIV16)
              +-- dco_buffer (AC-coupled self-biased inverter a side)
                      |
                 tspc_div16 --> boundary buffer --DIV16--> counter (17 bit) <-- mask_gen <-- REF 40 MHz
                                                              |                   ^
                                                         estimator FSM -----------+--> FINE<7:0>, DELTA_N, GAIN_LOCK
                                                         deviation divider, modulation --> DEV_CODE, DEV_VALID, DEV_ERROR
```

## Results

The table below is `spec/table.md` of a run of `.ci/run` on a clean clone of
commit 16fa9f1 with an empty HOME (`signoff run signoff/dco.toml`, every
corner: tt, slow, cold and fast), with its status words widened to say where
the fine bank was extracted. The fine bank is drawn, and every bench that holds
it (band, tuning, fine, settle, start-up, gm, counter, sequence, model, carry
and dither) simulates its capacitance-only extraction, because its RC netlist
makes the whole-tank transients five or more times slower. Its resistance is
signed off in its own configuration, and the whole-circuit benches hold its
metal loss at that row's bound of 60 uS. The other blocks are not drawn yet
and are simulated from their schematics with estimated wire loads, which carry
the resistance and capacitance of their metal and which signoff's "on the
schematic" says. The model rows come from the Python model and its block runs,
the logic rows from the Icarus testbench of the RTL, and the flow rows from
the stock OpenROAD flow's reports of the routed logic. The model is
calibrated on, and compared with, whole-circuit transients that load each
tank node with 30 fF of PA load, so its agreement with the transistors holds
with that load; a lighter load runs the tank higher than the model. In that
run the spec check of dco.toml met 38 of its 39 binding rows and the
phase-noise stretch row. The one missed, DITHER's settling, stands on
`signoff/pending`, so dco.toml ended in `SIGNOFF OPEN`, with its four planted faults caught. The
fine bank's own configuration ended in `SIGNOFF PASS`, 330 tests passed, and
.ci/run exited 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both counts of the estimation sequence against the model's divided counts (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met, fine bank extracted, rest on the schematic |
| GAIN_LOCK at the end of the sequence, 1 when set (transistors with d_cosim) | at least 1 | 1 |  | tt | 1 | 1 | met, fine bank extracted, rest on the schematic |
| Tank frequency during the FINE all-high mask less that during the all-low mask, 255 fine steps of 10 to 60 kHz (transistors with d_cosim) | at least 2.55, at most 15.3 | 5.9311 | MHz | tt | 5.9311 | 5.9311 | met, fine bank extracted, rest on the schematic |
| Counter reading against the model's divided count over a 100 ns mask (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met, fine bank extracted, rest on the schematic |
| Supply power of the oscillating, dividing circuit (transistors) | at most 5 | 4.3186 | mW | tt | 4.3186 | 4.3186 | met, fine bank extracted, rest on the schematic |
| Time from EN to 80 % of the final differential amplitude, from seeded noise sized by .noise (transistors) | at most 200 | 73.314 | ns | slow | 64.23 | 73.314 | met, fine bank extracted, rest on the schematic |
| Time from EN until DIV16 toggles at the tank frequency over 16, through the self-biased buffer (transistors) | at most 200 | 73.919 | ns | cold | 65.829 | 73.919 | met, fine bank extracted, rest on the schematic |
| Phase margin of the buffer's self-bias loop, broken at its feedback resistor (transistors) | at least 45 | 66.566 | deg | cold | 66.566 | 91.658 | met on the schematic |
| Small-signal negative conductance over the tank loss, worse band end (transistors) | at least 2 | 2.197 |  | slow sample 15 | 2.197 | 2.4081 | met, fine bank extracted, rest on the schematic |
| Frequency with MSB, LSB and FINE all zero (transistors, fine bank extracted) | at most 2.4 | 2.1571 | GHz | fast | 1.9122 | 2.1571 | met, fine bank extracted, rest on the schematic |
| Frequency with MSB, LSB and FINE all ones (transistors, fine bank extracted) | at least 2.48 | 2.4841 | GHz | slow | 2.4841 | 2.7072 | met, fine bank extracted, rest on the schematic |
| Largest LSB step over the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.55452 |  | fast | 0.47865 | 0.55452 | met, fine bank extracted, rest on the schematic |
| Largest MSB step over the LSB range plus the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.56248 |  | fast | 0.45959 | 0.56248 | met, fine bank extracted, rest on the schematic |
| Estimated step against the true mean fine step with a mask of 2^15 reference cycles (model) | at most 3 | 0.54264 | % | fast | 0.21157 | 0.54264 | met, fine bank extracted, rest on the schematic |
| Model frequency against the transistors, worst of five codes (model and transistors) | at most 0.5 | 0.39422 | % | cold | 0.2213 | 0.39422 | met, fine bank extracted, rest on the schematic |
| Leeson estimate at 1 MHz offset from .noise (model, an estimate) | at most -115 | -119.68 | dBc/Hz | slow | -121.21 | -119.68 | met, fine bank extracted, rest on the schematic (stretch) |
| Smallest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at least 10 | 20.972 | kHz | fast | 20.972 | 37.618 | met |
| Largest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at most 60 | 39.158 | kHz | cold | 22.096 | 39.158 | met |
| Smallest fine step in 30 mismatch samples at typical (fine bank extracted) | at least 10 | 24.462 | kHz | tt sample 15 | 24.462 | 28.932 | met |
| Largest fine step in 30 mismatch samples at typical (fine bank extracted) | at most 60 | 33.998 | kHz | tt sample 23 | 29.83 | 33.998 | met |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast with a 5 % derate | at least 0 | 0.4793 | ns | tt | 0.4793 | 0.4793 | met |
| Worst hold slack at slow and fast with a 5 % derate | at least 0 | 0.0987 | ns | tt | 0.0987 | 0.0987 | met |
| Bit 7 of the fine bank, time to settle within 1 % of its capacitance step over ln(100), driver included (transistors) | at most 10 | 1.7245 | ns | slow | 1.1906 | 1.7245 | met, fine bank extracted, rest on the schematic |
| DITHER, time to settle within 1 % of the dither unit's capacitance step over ln(100), driver included (transistors) | at most 0.5 | 1.0838 | ns | slow | 0.99477 | 1.0838 | missed, fine bank extracted, rest on the schematic |
| Tank frequency over DIV16 frequency, buffer and divider from a tank swing of 0.4 V a side at 2.4 GHz and at the band top (transistors) | at least 15.99, at most 16.01 | 16 |  | slow fin=2400000000.0 | 16 | 16 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing, so that a stopped oscillator gives no count (transistors) | at most 0 | 0 |  | tt swing=1e-06 | 0 | 0 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing in 30 mismatch samples at typical and cold (transistors) | at most 0 | 0 |  | tt swing=1e-06 sample 1 | 0 | 0 | met on the schematic |
| Settled peak voltage on an off MSB or LSB unit's bottom plate under the top code's swing, against the kit's 1.95 V limit for nfet_01v8 (transistors) | at most 1.95 | 1.8442 | V | fast | 1.7237 | 1.8442 | met on the schematic |
| Settled peak gate-source voltage of an on MSB or LSB switch under the bottom code's swing, against the kit's 1.95 V limit for nfet_01v8 (transistors) | at most 1.95 | 1.9072 | V | fast | 1.718 | 1.9072 | met on the schematic |
| Fractions whose DITHER mean over 32 DIV16 clocks is not exactly FINE_FRAC/32 (logic bench) | at most 0 | 0 |  | tt | 0 | 0 | met |
| DEV_CODE values that differ from the exact quotient rounded half up, over the bench's table of estimates, deviations and channel counts (logic bench) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase error of the FINE step from 118 to 138 and back against an ideal step at the lines' mean switching time, boundary cells and driver with 100 ps input edges (transistors, fine bank extracted) | at most 5 | 4.084 | deg | slow | 3.1218 | 4.084 | met, fine bank extracted, rest on the schematic |
| Mean frequency with FINE_FRAC 16 dithered, in fine steps above FINE, against FINE and FINE + 1, each read against a reference tank at FINE side by side, the dithered mean over 95 ns (transistors with the logic in d_cosim, fine bank extracted) | at least 0.4, at most 0.6 | 0.5355 |  | tt | 0.5355 | 0.5355 | met, fine bank extracted, rest on the schematic |
| Model fine range from FINE 0 to 255 at MSB 8, LSB 16 against two kicked transients (model and transistors) | at most 2 | 1.5991 | % | cold | 0.094427 | 1.5991 | met, fine bank extracted, rest on the schematic |
| Dither phase noise at 1 MHz under random data at 1 Mb/s with the corner's DEV_CODE for 250 kHz, worst FINE_FRAC, from the accumulator's sequence and the model's mean fine step (model) | at most -130 | -154.58 | dBc/Hz | slow | -161 | -154.58 | met, fine bank extracted, rest on the schematic |
| Largest dither sideband over every constant FINE_FRAC of 1 to 31, from the accumulator's sequence and the model's mean fine step (model) | at most -60 | -72.084 | dBc | slow | -77.069 | -72.084 | met, fine bank extracted, rest on the schematic |
| True deviation against DEVIATION at 250 and 500 kHz, estimate at T = 2^15, at the estimate's channel and 80 MHz either side, worst divider phases (model) | at most 3 | 0.81765 | % | cold | 0.57653 | 0.81765 | met, fine bank extracted, rest on the schematic |

The phase-noise row is a stretch row and a Leeson estimate from `.noise`, since
ngspice has no periodic noise analysis. The last fifteen rows, from the
settling of fine bit 7 on, are the project's own. The worst band top,
2.484 GHz at slow, is 0.17 % above its row. The locked limits have since
added the corner ff_hot (ff, 1.7 V, 85 C, resistors and capacitors high) for
the band, tuning and fine rows, which this run did not hold. There the band
top is 2.4545 GHz, 1.0 % under its row (`signoff sim signoff/dco.toml band
--corner ff_hot` on commit 9f0ab38, fine bank extracted, rest on the
schematic), and the row band_high stands on `signoff/pending`. The model
also prints the dither noise beside the row's 1 MHz, where random data at
1 Mb/s has a null: at most -137.1 dBc/Hz at 0.5 MHz and -146.6 dBc/Hz at
1.5 MHz, both at slow.

### Logic

The routed logic holds 11,747 cells and 3,724 taps, 95,497 um2 of cells on a
283,530 um2 die, read from the stock flow's reports in the same CI run. Its
setup slack is 0.641 ns at ss_100C_1v60, 3.263 ns at ff_n40C_1v95 and 0.479 ns
at ss_n40C_1v60, and its hold slack 0.243, 0.108 and 0.099 ns at the same
corners. OpenSTA on the routed netlist, with the switching activity of a
gate-level run through an estimation at T = 4096 and through 50 us of
modulation at 1 Mb/s, gives 3.33 and 3.32 mW at typical, against the
transistors' 4.32 mW. This is ten times the plan's 0.3 mW and stands on
`signoff/pending` (logic-power), because the deviation divider's registers are
clocked all the time. The vectorless estimate of the same run, 10.40 mW at
slow and 15.00 mW at fast with every net toggling at its default rate, is
not a workload.

### Fine bank

The drawn fine bank is signed off on its own by `signoff run
signoff/fine_bank.toml` (DRC in the kit's KLayout deck and Magic's rules, LVS,
each of the 255 fine steps and the array's loss at the all-zero code and
1.98 GHz, on its extraction with wire resistance at every corner). In the
same CI run it passed (`SIGNOFF PASS`), with steps of 20.88 to 38.97 kHz, a
loss of 22.6 to 48.5 uS against 60 and an area of 60,025 um2
(`fine_bank.area_um2`, 196.0 x 306.25 um). Its planted layout fault was caught.

![Drawn fine bank](doc/fine_bank_layout.png)

### CI time

The run on 16fa9f1 took 90 minutes (17:55:00 to 19:24:47 by the clock) of
wall time on 8 cores, against the 30 minutes aimed at and the 45 planned. The
spec check of dco.toml took 3,865 s and its faults 1,429 s, most of it the
model bench of the fault lsb_switch_on_outp at every corner. The two
configurations run side by side, and the fine bank's own configuration took
about 15 minutes beside them. The CPU time of each bench below is taken from
the time stamps of the files in each run's folder in `build/signoff/dco/spec`,
one thread a run, with the cores shared by as many as 8 runs at a time.

| Bench | Runs | CPU minutes | Longest run (minutes) | First run started (minutes in) | Last run ended (minutes in) |
|---|---|---|---|---|---|
| counter | 4 | 61.4 | 16.9 | 0 | 17 |
| model | 4 | 56.9 | 16.9 | 17 | 40 |
| band | 4 | 52.4 | 13.9 | 16 | 30 |
| settle | 4 | 42.3 | 10.8 | 34 | 45 |
| startup | 4 | 36.5 | 9.7 | 0 | 17 |
| fine | 34 | 31.0 | 1.1 | 28 | 34 |
| flow | 1 | 27.8 | 27.8 | 34 | 61 |
| sequence | 1 | 23.1 | 23.1 | 0 | 23 |
| dither | 1 | 20.5 | 20.5 | 44 | 64 |
| gm | 30 | 14.6 | 1.0 | 10 | 16 |
| carry | 2 | 12.4 | 6.7 | 42 | 49 |
| divider | 72 | 12.3 | 0.3 | 34 | 40 |
| plates | 4 | 7.1 | 1.9 | 40 | 44 |
| tuning | 4 | 1.9 | 0.8 | 16 | 18 |
| logic | 1 | 0.3 | 0.3 | 33 | 34 |
| loop | 4 | 0.1 | 0.0 | 10 | 10 |
| Total | 174 | 400.5 | | | |

The flow's figure is wall time on four threads, not CPU time. The dither
bench (one run of 20.5 minutes, two tanks with the logic in co-simulation
for 230 ns) and the carry bench (two runs, 12.4 CPU-minutes) are the new
transients of the dither and modulation work; the model bench grew from 20
to 57 CPU-minutes with the dither, deviation and common-mode runs. signoff
submits runs in the order of the specification rows, so the flow starts 34
minutes in and the dither bench, an own row, 44 minutes in, and both end
last.

## Getting started

The project needs the `signoff` command (the project's sign-off, installed on
the design machines), ngspice 45 with XSPICE `d_cosim` and its Icarus bridge,
xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow
under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure stands on the pending list, `signoff/pending`.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, netlists the schematics, builds the logic, draws the fine bank, runs the whole circuit with its logic through one estimation at typical and the tank model beside it, and prints the flags, the fine step that the transistors show and the model's step estimate at 2^15 REF cycles, each named by its source (15 to 30 minutes on two cores; 11 minutes for the sequence run alone at typical, extraction included). The transistor run's fine step reads about 2 % low, because its 20 ps time steps run the simulated tank slow |
| `make test` | Installs the Python packages, builds everything, and runs the tests (`python3 -m pytest -q tests`) |

`make signoff` runs every check of `signoff/dco.toml` and
`signoff/fine_bank.toml` at every corner, which is what CI does (`bash
.ci/run`). `make crossings` runs the block benches once at the crossings of
supply, temperature and process that CI's corners leave out
(`crossings/dco_crossings.toml`, outside CI), and `make flow` places and routes
the logic with the kit's stock OpenROAD flow. `make layout-picture` redraws the
picture of the fine bank, and `python3 tools/plots.py build/signoff/dco --label
RUN` redraws the datasheet's plots from a whole run (it needs matplotlib, which
CI does not install).

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: dco_core, msb_bank, lsb_bank, fine_bank, fine_driver, dco_buffer, tspc_div16 |
| `layout/` | Magic Tcl script of the drawn fine bank array (`make layout` writes `build/layout/fine_bank.gds`) |
| `spice/` | The assembly `dco` (core plus `dco_tank`), the lumped coil and the estimated wire loads |
| `rtl/` | Logic in SystemVerilog: mask_gen, counter, estimator, the dither accumulator and its crossing, the deviation divider, modulation, the top dco_logic and the co-simulation top |
| `benches/` | ngspice testbenches and the logic testbench |
| `measure/` | Post-processing of the benches (frequency, bank steps, counts, start-up, settling, the carry step, the dithered half step, the flow's reports) |
| `model/` | Python model of the tank, the banks, the count, the step estimate, the Leeson estimate, the dither and the deviation, and the model bench |
| `flow/` | Settings, constraints and script of the logic's run through the stock OpenROAD flow |
| `signoff/` | Sign-off configurations of the DCO and the drawn fine bank, the locked limits and the pending list |
| `crossings/` | Configuration of the crossings run outside CI |
| `doc/` | Datasheet, design review and design notes |
| `tests/` | Tests of the measurements and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | Datasheet plots and characteristics table, the picture of the drawn fine bank, and the summary that `make run` prints |
