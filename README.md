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
              |       ^ lines
              |   fine_driver <-- boundary buffers <-- FINE<7:0>
              +-- dco_buffer (AC-coupled self-biased inverter a side)
                      |
                 tspc_div16 --> boundary buffer --DIV16--> counter (17 bit) <-- mask_gen <-- REF 40 MHz
                                                              |                   ^
                                                         estimator FSM -----------+--> FINE<7:0>, DELTA_N, GAIN_LOCK
```

## Results

The table below is `spec/table.md` of a run of `.ci/run` on a clean clone of
commit cf5414e with an empty HOME (`signoff run signoff/dco.toml`, every
corner: tt, slow, cold and fast), with its status words widened to say where
the fine bank was extracted. The fine bank is drawn, and every bench that holds
it (band, tuning, fine, settle, start-up, gm, counter, sequence and model)
simulates its extracted layout. The other blocks are not drawn yet and are
simulated from their schematics with estimated wire loads, which signoff's "on
the schematic" says. The model rows come from the Python model and its block
runs, the logic rows from the Icarus testbench of the RTL, and the flow rows
from the stock OpenROAD flow's reports of the routed logic. That run ended in
`SIGNOFF PASS` for both configurations: 29 of 29 rows met and the three planted
faults caught in dco.toml, and DRC, LVS, the fine steps and the layout fault
in fine_bank.toml. 228 tests passed, and .ci/run exited 0. A second run on a
clean clone of commit 7077bfe, which changes only documents, the datasheet
tools with their tests, and the logic testbench's code, gave the same table,
`SIGNOFF PASS` for both configurations and 229 tests passed, in 55 minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency with MSB, LSB and FINE all zero (transistors, fine bank extracted) | at most 2.4 | 2.24 | GHz | fast | 1.9681 | 2.24 | met, fine bank extracted, rest on the schematic |
| Frequency with MSB, LSB and FINE all ones (transistors, fine bank extracted) | at least 2.48 | 2.6189 | GHz | slow | 2.6189 | 2.8887 | met, fine bank extracted, rest on the schematic |
| Largest LSB step over the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.56894 |  | fast | 0.48579 | 0.56894 | met, fine bank extracted, rest on the schematic |
| Largest MSB step over the LSB range plus the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.57675 |  | fast | 0.46962 | 0.57675 | met, fine bank extracted, rest on the schematic |
| Smallest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at least 10 | 21.114 | kHz | fast | 21.114 | 38.007 | met, extracted |
| Largest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at most 60 | 39.368 | kHz | cold | 22.082 | 39.368 | met, extracted |
| Smallest fine step in 30 mismatch samples at typical (fine bank extracted) | at least 10 | 22.52 | kHz | tt sample 3 | 22.52 | 27.977 | met, extracted |
| Largest fine step in 30 mismatch samples at typical (fine bank extracted) | at most 60 | 33.925 | kHz | tt sample 13 | 29.378 | 33.925 | met, extracted |
| Time from EN to 80 % of the final differential amplitude, from seeded noise sized by .noise (transistors) | at most 200 | 57.169 | ns | slow | 49.58 | 57.169 | met, fine bank extracted, rest on the schematic |
| Time from EN until DIV16 toggles at the tank frequency over 16, through the self-biased buffer (transistors) | at most 200 | 62.081 | ns | cold | 46.17 | 62.081 | met, fine bank extracted, rest on the schematic |
| Phase margin of the buffer's self-bias loop, broken at its feedback resistor (transistors) | at least 45 | 66.566 | deg | cold | 66.566 | 91.658 | met on the schematic |
| Small-signal negative conductance over the tank loss, worse band end (transistors) | at least 2 | 2.13 |  | slow sample 15 | 2.13 | 2.3566 | met, fine bank extracted, rest on the schematic |
| Counter reading against the model's divided count over a 100 ns mask (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met, fine bank extracted, rest on the schematic |
| Supply power of the oscillating, dividing circuit (transistors) | at most 5 | 3.5302 | mW | tt | 3.5302 | 3.5302 | met, fine bank extracted, rest on the schematic |
| Both counts of the estimation sequence against the model's divided counts (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met, fine bank extracted, rest on the schematic |
| GAIN_LOCK at the end of the sequence, 1 when set (transistors with d_cosim) | at least 1 | 1 |  | tt | 1 | 1 | met, fine bank extracted, rest on the schematic |
| Tank frequency during the FINE all-high mask less that during the all-low mask, 255 fine steps of 10 to 60 kHz (transistors with d_cosim) | at least 2.55, at most 15.3 | 6.7853 | MHz | tt | 6.7853 | 6.7853 | met, fine bank extracted, rest on the schematic |
| Estimated step against the true mean fine step with a mask of 2^15 reference cycles (model) | at most 3 | 0.48437 | % | fast | 0.28069 | 0.48437 | met, fine bank extracted, rest on the schematic |
| Model frequency against the transistors, worst of five codes (model and transistors) | at most 0.5 | 0.41243 | % | cold | 0.2853 | 0.41243 | met, fine bank extracted, rest on the schematic |
| Leeson estimate at 1 MHz offset from .noise (model, an estimate) | at most -115 | -119.38 | dBc/Hz | slow | -120.85 | -119.38 | met, fine bank extracted, rest on the schematic (stretch) |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast with a 5 % derate | at least 0 | 0.6898 | ns | tt | 0.6898 | 0.6898 | met |
| Worst hold slack at slow and fast with a 5 % derate | at least 0 | 0.1669 | ns | tt | 0.1669 | 0.1669 | met |
| Bit 7 of the fine bank, time to settle within 1 % of its capacitance step over ln(100), driver included (transistors) | at most 10 | 1.7779 | ns | slow | 1.155 | 1.7779 | met, fine bank extracted, rest on the schematic |
| Tank frequency over DIV16 frequency, buffer and divider from a 2.4 GHz tank swing (transistors) | at least 15.99, at most 16.01 | 16 |  | slow | 16 | 16 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing, so that a stopped oscillator gives no count (transistors) | at most 0 | 0 |  | tt swing=1e-06 | 0 | 0 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing in 30 mismatch samples at typical and cold (transistors) | at most 0 | 0 |  | tt swing=1e-06 sample 1 | 0 | 0 | met on the schematic |
| Peak voltage on an off MSB or LSB unit's bottom plate at the top code, against the kit's 1.95 V limit for nfet_01v8 (transistors) | at most 1.95 | 1.7871 | V | fast | 1.5925 | 1.7871 | met, fine bank extracted, rest on the schematic |

The phase-noise row is a stretch row and a Leeson estimate from `.noise`, since
ngspice has no periodic noise analysis. The last five rows are the project's
own: settling of fine bit 7, the divider's ratio, the divider at rest with no
tank swing at every corner and over mismatch, and the voltage on an off bank
unit's plates.

The routed logic holds 1,501 cells and 442 taps, 13,400 um2 of cells on a
34,358 um2 die, read from the stock flow's reports in the CI run of 7077bfe.
OpenSTA's vectorless power estimate of the logic in that run is 2.29 mW at the
flow's slow corner (ss_100C_1v60) and 3.29 mW at its fast one (ff_n40C_1v95),
with both clocks always running, so it is not a measured workload.

The drawn fine bank is signed off on its own by `signoff run
signoff/fine_bank.toml` (DRC in the kit's KLayout deck and Magic's rules, LVS,
and each of the 255 fine steps on the extracted array at every corner). In the
same run it passed (`SIGNOFF PASS`), with an area of 55,233 um2
(`fine_bank.area_um2`, 180.5 x 306.0 um). Its planted layout fault was caught.

![Drawn fine bank](doc/fine_bank_layout.png)

### CI time

The run on cf5414e took 56 minutes of wall time on 8 cores (15:51 to 16:47 by
its log's time stamps), against the 30 minutes aimed at. The spec check took
2,661 s and the faults 671 s, most of it the model bench of the fault
lsb_switch_on_outp at every corner. The run on 52906cb, with the same circuits
and benches, took about 71 minutes. The reason for the difference was not
looked into.
The CPU time of each bench below is taken from the time stamps of the files in
each run's folder in `build/signoff/dco/spec`, one thread a run.

| Bench | Runs | CPU minutes | Longest run (minutes) | First run started (minutes in) |
|---|---|---|---|---|
| counter | 4 | 54.3 | 16.4 | 14 |
| startup | 4 | 49.2 | 12.8 | 11 |
| fine (4 corners and 30 samples) | 34 | 46.2 | 2.0 | 1 |
| band | 4 | 42.0 | 11.2 | 0 |
| model | 4 | 25.7 | 7.1 | 23 |
| sequence | 1 | 21.2 | 21.2 | 23 |
| settle | 4 | 12.9 | 3.3 | 29 |
| gm (30 samples at slow) | 30 | 8.1 | 0.3 | 12 |
| divider (4 corners, 60 samples and 4 at rest) | 68 | 7.9 | 0.2 | 30 |
| flow | 1 | 5.1 | 5.1 | 26 |
| tuning, loop, logic | 9 | 2.6 | 0.7 | 0 |
| Total | 163 | 275.2 | | |

The faults added 21.9 CPU-minutes, so the run holds about 297 CPU-minutes,
and 8 cores cannot finish it in under 37 minutes even if no core ever waits.
signoff submits its runs in the order of the specification rows, and the
locked rows of the whole-circuit benches come after those of the block
benches, so the sequence starts 23 minutes in. The extracted fine bank makes
each transient of the whole tank 2 to 3.5 times slower than on the schematic,
even with KLU. The fine bank's own configuration took about 3 minutes beside
it.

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
| `make run` | Installs the Python packages, netlists the schematics, builds the logic, draws the fine bank, and runs the whole circuit with its logic through one estimation at typical, printing the step estimate and the flags in words (about 35 minutes on one core) |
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
| `rtl/` | Logic in SystemVerilog: mask_gen, counter, estimator, the top dco_logic and the co-simulation top |
| `benches/` | ngspice testbenches and the logic testbench |
| `measure/` | Post-processing of the benches (frequency, bank steps, counts, start-up, settling) |
| `model/` | Python model of the tank, the banks, the count, the step estimate and the Leeson estimate, and the model bench |
| `flow/` | Settings, constraints and script of the logic's run through the stock OpenROAD flow |
| `signoff/` | Sign-off configurations of the DCO and the drawn fine bank, the locked limits and the pending list |
| `crossings/` | Configuration of the crossings run outside CI |
| `doc/` | Datasheet, design review and design notes |
| `tests/` | Tests of the measurements and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | Datasheet plots and characteristics table, the picture of the drawn fine bank, and the summary that `make run` prints |
