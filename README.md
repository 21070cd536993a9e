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
commit 5e71ccb with an empty HOME (`signoff run signoff/dco.toml`, every
corner: tt, slow, cold and fast), with its status words widened to say where
the fine bank was extracted. The fine bank is drawn, and every bench that holds
it (band, tuning, fine, settle, start-up, gm, counter, sequence and model)
simulates its capacitance-only extraction, because its RC netlist makes the
whole-tank transients five or more times slower. Its resistance is signed off
in its own configuration, and the whole-circuit benches hold its metal loss at
that row's bound of 60 uS. The other blocks are not drawn yet and are
simulated from their schematics with estimated wire loads, which carry the
resistance and capacitance of their metal and which signoff's "on the
schematic" says. The model rows come from the Python model and its block
runs, the logic rows from the Icarus testbench of the RTL, and the flow rows
from the stock OpenROAD flow's reports of the routed logic. In that run the
spec check of dco.toml met 30 of 30 rows. Both configurations ended in `SIGNOFF PASS`, with the three planted faults of dco.toml and the layout fault of fine_bank.toml caught, 241 tests passed, and .ci/run exited 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both counts of the estimation sequence against the model's divided counts (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met, fine bank extracted, rest on the schematic |
| GAIN_LOCK at the end of the sequence, 1 when set (transistors with d_cosim) | at least 1 | 1 |  | tt | 1 | 1 | met, fine bank extracted, rest on the schematic |
| Tank frequency during the FINE all-high mask less that during the all-low mask, 255 fine steps of 10 to 60 kHz (transistors with d_cosim) | at least 2.55, at most 15.3 | 5.9556 | MHz | tt | 5.9556 | 5.9556 | met, fine bank extracted, rest on the schematic |
| Counter reading against the model's divided count over a 100 ns mask (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met, fine bank extracted, rest on the schematic |
| Supply power of the oscillating, dividing circuit (transistors) | at most 5 | 4.3186 | mW | tt | 4.3186 | 4.3186 | met, fine bank extracted, rest on the schematic |
| Time from EN to 80 % of the final differential amplitude, from seeded noise sized by .noise (transistors) | at most 200 | 73.3 | ns | slow | 63.948 | 73.3 | met, fine bank extracted, rest on the schematic |
| Time from EN until DIV16 toggles at the tank frequency over 16, through the self-biased buffer (transistors) | at most 200 | 73.695 | ns | cold | 62.407 | 73.695 | met, fine bank extracted, rest on the schematic |
| Phase margin of the buffer's self-bias loop, broken at its feedback resistor (transistors) | at least 45 | 66.566 | deg | cold | 66.566 | 91.658 | met on the schematic |
| Small-signal negative conductance over the tank loss, worse band end (transistors) | at least 2 | 2.1994 |  | slow sample 15 | 2.1994 | 2.4103 | met, fine bank extracted, rest on the schematic |
| Frequency with MSB, LSB and FINE all zero (transistors, fine bank extracted) | at most 2.4 | 2.158 | GHz | fast | 1.9133 | 2.158 | met, fine bank extracted, rest on the schematic |
| Frequency with MSB, LSB and FINE all ones (transistors, fine bank extracted) | at least 2.48 | 2.4862 | GHz | slow | 2.4862 | 2.7089 | met, fine bank extracted, rest on the schematic |
| Largest LSB step over the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.5538 |  | fast | 0.47825 | 0.5538 | met, fine bank extracted, rest on the schematic |
| Largest MSB step over the LSB range plus the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.56242 |  | fast | 0.45956 | 0.56242 | met, fine bank extracted, rest on the schematic |
| Estimated step against the true mean fine step with a mask of 2^15 reference cycles (model) | at most 3 | 0.40541 | % | fast | 0.21262 | 0.40541 | met, fine bank extracted, rest on the schematic |
| Model frequency against the transistors, worst of five codes (model and transistors) | at most 0.5 | 0.45701 | % | cold | 0.30148 | 0.45701 | met, fine bank extracted, rest on the schematic |
| Leeson estimate at 1 MHz offset from .noise (model, an estimate) | at most -115 | -119.7 | dBc/Hz | slow | -121.24 | -119.7 | met, fine bank extracted, rest on the schematic (stretch) |
| Smallest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at least 10 | 20.932 | kHz | fast | 20.932 | 37.545 | met |
| Largest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at most 60 | 39.197 | kHz | cold | 22.129 | 39.197 | met |
| Smallest fine step in 30 mismatch samples at typical (fine bank extracted) | at least 10 | 23.641 | kHz | tt sample 27 | 23.641 | 28.855 | met |
| Largest fine step in 30 mismatch samples at typical (fine bank extracted) | at most 60 | 32.6 | kHz | tt sample 19 | 29.857 | 32.6 | met |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast with a 5 % derate | at least 0 | 0.6898 | ns | tt | 0.6898 | 0.6898 | met |
| Worst hold slack at slow and fast with a 5 % derate | at least 0 | 0.1669 | ns | tt | 0.1669 | 0.1669 | met |
| Bit 7 of the fine bank, time to settle within 1 % of its capacitance step over ln(100), driver included (transistors) | at most 10 | 1.7779 | ns | slow | 1.155 | 1.7779 | met, fine bank extracted, rest on the schematic |
| Tank frequency over DIV16 frequency, buffer and divider from a tank swing of 0.4 V a side at 2.4 GHz and at the band top (transistors) | at least 15.99, at most 16.01 | 16 |  | slow fin=2400000000.0 | 16 | 16 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing, so that a stopped oscillator gives no count (transistors) | at most 0 | 0 |  | tt swing=1e-06 | 0 | 0 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing in 30 mismatch samples at typical and cold (transistors) | at most 0 | 0 |  | tt swing=1e-06 sample 1 | 0 | 0 | met on the schematic |
| Settled peak voltage on an off MSB or LSB unit's bottom plate under the top code's swing, against the kit's 1.95 V limit for nfet_01v8 (transistors) | at most 1.95 | 1.8442 | V | fast | 1.7237 | 1.8442 | met on the schematic |
| Settled peak gate-source voltage of an on MSB or LSB switch under the bottom code's swing, against the kit's 1.95 V limit for nfet_01v8 (transistors) | at most 1.95 | 1.9072 | V | fast | 1.718 | 1.9072 | met on the schematic |

The phase-noise row is a stretch row and a Leeson estimate from `.noise`, since
ngspice has no periodic noise analysis. The last seven rows are the project's
own: settling of fine bit 7, the divider's ratio at 2.4 and 2.9 GHz, the
divider at rest with no tank swing at every corner and over mismatch, and the
settled stress on an off bank unit's plates and an on switch. The worst band
top, 2.486 GHz at slow, is 0.25 % above its row.

The routed logic holds 1,501 cells and 442 taps, 13,400 um2 of cells on a
34,358 um2 die, read from the stock flow's reports in the CI run of 7077bfe.
OpenSTA's vectorless power estimate of the logic in that run is 2.29 mW at the
flow's slow corner (ss_100C_1v60) and 3.29 mW at its fast one (ff_n40C_1v95),
with both clocks always running, so it is not a measured workload.

The drawn fine bank is signed off on its own by `signoff run
signoff/fine_bank.toml` (DRC in the kit's KLayout deck and Magic's rules, LVS,
each of the 255 fine steps and the array's loss at the all-zero code and
1.98 GHz, on its extraction with wire resistance at every corner). In the
same CI run it passed (`SIGNOFF PASS`), with steps of 20.8 to 39.0 kHz, a loss
of 22.5 to 48.2 uS against 60 and an area of 59,719 um2
(`fine_bank.area_um2`, 195.0 x 306.25 um). Its planted layout fault was caught.

![Drawn fine bank](doc/fine_bank_layout.png)

### CI time

The run on 5e71ccb took 35 minutes (04:38:35 to 05:13:56 by the clock) of wall
time on 8 cores, against the 30 minutes aimed at and the 45 planned. The spec
check of dco.toml took 1,519 s and its faults 578 s, most of it the model bench
of the fault lsb_switch_on_outp at every corner. The two configurations run
side by side, and the fine bank's own configuration took about 11 minutes
beside it. The CPU time of each bench below is taken from the time stamps of
the files in each run's folder in `build/signoff/dco/spec`, one thread a run,
with the cores shared by as many as 16 runs at first.

| Bench | Runs | CPU minutes | Longest run (minutes) | First run started (minutes in) |
|---|---|---|---|---|
| counter | 4 | 37.2 | 10.7 | 0 |
| band | 4 | 36.7 | 9.7 | 10 |
| fine | 34 | 23.3 | 0.7 | 16 |
| startup | 4 | 21.7 | 5.9 | 0 |
| model | 4 | 20.0 | 5.3 | 11 |
| sequence | 1 | 14.8 | 14.8 | 0 |
| settle | 4 | 13.3 | 3.5 | 21 |
| gm | 30 | 11.5 | 0.5 | 6 |
| divider | 72 | 8.8 | 0.2 | 21 |
| flow | 1 | 4.6 | 4.6 | 21 |
| plates | 4 | 4.5 | 1.1 | 24 |
| tuning | 4 | 1.4 | 0.6 | 10 |
| logic | 1 | 0.1 | 0.1 | 21 |
| loop | 4 | 0.0 | 0.0 | 6 |
| Total | 171 | 198.0 | | |

The earlier run on 1dff25a took 99 minutes and 606 CPU-minutes. Two changes
to the decks cut it: the start-up deck's seeded noise takes a sample every 50
ps instead of every 10 ps, since each sample is a breakpoint, and the
counting and start-up decks take steps of up to 20 ps with ngspice's default
truncation tolerance (design notes, "Time points spent on breakpoints and a
lowered trtol"). The machine and its load count too: the band bench, which
did not change, took 36.7 CPU-minutes against 69.9 in the run on 1dff25a, a
factor of 1.9. The counter and sequence benches took 4.1 times less, and the
start-up bench 6.9 times less.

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
