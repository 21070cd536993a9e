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

The table below is `spec/table.md` of the CI run of commit cef3eca
(`signoff run signoff/dco.toml`, every corner: tt, slow, cold and fast), with
its status words widened to say where the fine bank was extracted. The fine
bank is drawn, and every bench that holds it (band, tuning, fine, settle,
start-up, gm, counter and sequence) simulates its extracted layout. The other
blocks are not drawn yet and are simulated from their schematics with
estimated wire loads, which signoff's "on the schematic" says. The logic rows
come from the Icarus testbench of the RTL. The model and flow rows were not
built at that commit, and their figures follow the table.

In that run the sequence bench was stopped by signoff's 30-minute limit on a
run, so its three rows read "not measured" and the run's verdict was `SIGNOFF
FAIL`. The long transients now have an hour (commit 9ef85ef). On a fresh clone of that
commit, `signoff sim signoff/dco.toml sequence --corner tt` met all three
sequence rows with the fine bank extracted: both counts equal the model's (15
and 15, count error 0), GAIN_LOCK 1, and a fine range of 6.77 MHz inside 2.55
to 15.3 MHz. That run took 31.7 CPU-minutes. The whole CI run was not repeated
after that commit.
In that run the row divider_rest_mismatch was missed (7 edges in one cold
sample). It is met since the divider's pull-ups, as given below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency with MSB, LSB and FINE all zero (transistors, fine bank extracted) | at most 2.4 | 2.24 | GHz | fast | 1.9681 | 2.24 | met, fine bank extracted, rest on the schematic |
| Frequency with MSB, LSB and FINE all ones (transistors, fine bank extracted) | at least 2.48 | 2.6189 | GHz | slow | 2.6189 | 2.8887 | met, fine bank extracted, rest on the schematic |
| Largest LSB step over the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.56894 |  | fast | 0.48579 | 0.56894 | met, fine bank extracted, rest on the schematic |
| Largest MSB step over the LSB range plus the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.57675 |  | fast | 0.46962 | 0.57675 | met, fine bank extracted, rest on the schematic |
| Smallest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at least 10 | 21.114 | kHz | fast | 21.114 | 38.007 | met, fine bank extracted |
| Largest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at most 60 | 39.368 | kHz | cold | 22.082 | 39.368 | met, fine bank extracted |
| Smallest fine step in 30 mismatch samples at typical (fine bank extracted) | at least 10 | 22.52 | kHz | tt sample 3 | 22.52 | 27.977 | met, fine bank extracted |
| Largest fine step in 30 mismatch samples at typical (fine bank extracted) | at most 60 | 33.925 | kHz | tt sample 13 | 29.378 | 33.925 | met, fine bank extracted |
| Time from EN to 80 % of the final differential amplitude, from seeded noise sized by .noise (transistors) | at most 200 | 57.05 | ns | slow | 49.52 | 57.05 | met, fine bank extracted, rest on the schematic |
| Time from EN until DIV16 toggles at the tank frequency over 16, through the self-biased buffer (transistors) | at most 200 | 59.669 | ns | slow | 50.393 | 59.669 | met, fine bank extracted, rest on the schematic |
| Phase margin of the buffer's self-bias loop, broken at its feedback resistor (transistors) | at least 45 | 67.143 | deg | cold | 67.143 | 91.658 | met on the schematic |
| Small-signal negative conductance over the tank loss, worse band end (transistors) | at least 2 | 2.13 |  | slow sample 15 | 2.13 | 2.3566 | met, fine bank extracted, rest on the schematic |
| Counter reading against the model's divided count over a 100 ns mask (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met, fine bank extracted, rest on the schematic |
| Supply power of the oscillating, dividing circuit (transistors) | at most 5 | 3.5089 | mW | tt | 3.5089 | 3.5089 | met, fine bank extracted, rest on the schematic |
| Both counts of the estimation sequence against the model's divided counts (transistors with d_cosim) | at most 1 |  |  |  |  |  | not measured |
| GAIN_LOCK at the end of the sequence, 1 when set (transistors with d_cosim) | at least 1 |  |  |  |  |  | not measured |
| Tank frequency during the FINE all-high mask less that during the all-low mask, 255 fine steps of 10 to 60 kHz (transistors with d_cosim) | at least 2.55, at most 15.3 |  | MHz |  |  |  | not measured |
| Estimated step against the true mean fine step with a mask of 2^15 reference cycles (model) | at most 3 |  | % |  |  |  | not measured |
| Model frequency against the transistors, worst of five codes (model and transistors) | at most 0.5 |  | % |  |  |  | not measured |
| Leeson estimate at 1 MHz offset from .noise (model, an estimate) | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Bit 7 of the fine bank, time to settle within 1 % of its capacitance step over ln(100), driver included (transistors) | at most 10 | 1.7779 | ns | slow | 1.155 | 1.7779 | met, fine bank extracted, rest on the schematic |
| Tank frequency over DIV16 frequency, buffer and divider from a 2.4 GHz tank swing (transistors) | at least 15.99, at most 16.01 | 16 |  | slow | 16 | 16 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing, so that a stopped oscillator gives no count (transistors) | at most 0 | 0 |  | tt swing=1e-06 | 0 | 0 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing in 30 mismatch samples at typical and cold (transistors) | at most 0 | 7 |  | cold swing=1e-06 sample 21 | 0 | 7 | missed on the schematic |
| Peak voltage on an off MSB or LSB unit's bottom plate at the top code, against the kit's 1.95 V limit for nfet_01v8 (transistors) | at most 1.95 | 1.787 | V | fast | 1.5925 | 1.787 | met, fine bank extracted, rest on the schematic |

The last five rows are the project's own: settling of fine bit 7, the
divider's ratio, the divider at rest with no tank swing at every corner and
over mismatch, and the voltage on an off bank unit's plates.

The drawn fine bank is signed off on its own by `signoff run
signoff/fine_bank.toml` (DRC in the kit's KLayout deck and Magic's rules, LVS,
and each of the 255 fine steps on the extracted array at every corner). In the
same CI run it passed (`SIGNOFF PASS`) with steps from 21.1 kHz (fast) to
39.4 kHz (cold) against 10 to 60 kHz, and an area of 55,233 um2
(`fine_bank.area_um2`, 180.5 x 306.0 um). Its planted layout fault was caught.

![Drawn fine bank](doc/fine_bank_layout.png)

### Figures since that run

The rows below were built after commit cef3eca and have not yet been through a
whole CI run. Each figure comes from `signoff sim signoff/dco.toml BENCH
--corner X` on the branch that built it, before the merge into commit 52906cb.

| Row | Limit | Figures (tt, slow, cold, fast) | Netlist |
|---|---|---|---|
| step_estimate | at most 3 % | 0.289, 0.361, 0.281, 0.484 % | model, from block runs with the fine bank extracted |
| model_agreement | at most 0.5 % | 0.351, 0.363, 0.412, 0.285 % | model against transistors, fine bank extracted |
| phase_noise (stretch, estimate) | at most -115 dBc/Hz | -119.6, -119.4, -120.8, -119.6 dBc/Hz | model (Leeson from .noise) |
| divider_rest_mismatch | 0 edges | 0 in 30 samples at tt and at cold | schematic |
| divider_ratio | 15.99 to 16.01 | 16.000 at every corner | schematic |
| flow_violations | 0 | 0 | routed logic, stock flow |
| flow_setup | at least 0 ns | 0.69 ns (slow) | routed logic, stock flow |
| flow_hold | at least 0 ns | 0.17 ns (fast) | routed logic, stock flow |

The model bench took 5.7 to 7.6 CPU-minutes a corner and the flow 5 to 6
minutes of wall time on two threads. The routed logic holds 1,501 cells and 442
taps, 13,400 um2 of cells on a 34,358 um2 die. OpenSTA's vectorless power
estimate of the logic is 2.29 mW at the flow's slow corner and 3.29 mW at its
fast one, with both clocks always running. The planted logic fault
count_ceiling_inclusive was caught by `signoff run signoff/dco.toml --only
faults`. The model fault lsb_switch_on_outp moved model_agreement to 2.05,
2.56, 2.77 and 0.66 % in signoff's runs of that fault, but the fault check's
verdict was not reached, because its run was stopped.

### CI time

That CI run took 68.5 minutes of wall time on 8 cores, against the 30 minutes
aimed at, and the sequence run started 36 minutes in. signoff submits its runs
in the order of the specification rows, and the locked rows of the whole-circuit
benches come after those of the block benches, so the sequence waits for the
start-up and counter runs. The extracted fine bank makes each transient of the
whole tank 2 to 3.5 times slower than on the schematic, even with KLU. The CPU
time of each bench is taken from the time stamps of its ngspice deck and log in
`build/signoff/dco/spec`, one thread a run, on a machine running both
configurations.

| Bench | Runs | CPU minutes | Longest run (minutes) |
|---|---|---|---|
| startup | 4 | 89.0 | 22.9 |
| counter | 4 | 87.4 | 24.4 |
| band | 4 | 66.2 | 17.7 |
| fine (4 corners and 30 samples) | 34 | 62.7 | 2.7 |
| sequence | 1 | 30.0 | 30.0 (stopped; 31.7 alone on 9ef85ef) |
| settle | 4 | 17.8 | 4.7 |
| gm (30 samples at slow) | 30 | 13.8 | 1.2 |
| divider (4 corners, 60 samples and 4 at rest) | 68 | 8.1 | 0.2 |
| tuning, loop | 8 | 3.2 | 0.8 |
| Total | 157 | 378.2 | |

The fine bank's own configuration took about 4.6 minutes beside it, of which
the extraction for LVS and for simulation took 16 s each.

## Getting started

The project needs the `signoff` command (the project's sign-off, installed on
the design machines), ngspice 45 with XSPICE `d_cosim` and its Icarus bridge,
xschem, Magic, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure stands on the pending list, `signoff/pending`.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, netlists the schematics, builds the logic, draws the fine bank, and runs the whole circuit with its logic through one estimation at typical, printing its figures (about 32 minutes on one core) |
| `make test` | Installs the Python packages, builds everything, and runs the tests (`python3 -m pytest -q tests`) |

`make signoff` runs every check of `signoff/dco.toml` and
`signoff/fine_bank.toml` at every corner, which is what CI does (`bash
.ci/run`). `make crossings` runs the block benches once at the crossings of
supply, temperature and process that CI's corners leave out
(`crossings/dco_crossings.toml`, outside CI), and `make layout-picture` redraws
the picture of the fine bank.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: dco_core, msb_bank, lsb_bank, fine_bank, fine_driver, dco_buffer, tspc_div16 |
| `layout/` | Magic Tcl script of the drawn fine bank array (`make layout` writes `build/layout/fine_bank.gds`) |
| `spice/` | The assembly `dco` (core plus `dco_tank`), the lumped coil and the estimated wire loads |
| `rtl/` | Logic in SystemVerilog: mask_gen, counter, estimator, the top dco_logic and the co-simulation top |
| `benches/` | ngspice testbenches and the logic testbench |
| `measure/` | Post-processing of the benches (frequency, bank steps, counts, start-up, settling) |
| `model/` | Python model (count quantisation so far) |
| `signoff/` | Sign-off configurations of the DCO and the drawn fine bank, the locked limits and the pending list |
| `crossings/` | Configuration of the crossings run outside CI |
| `doc/` | Datasheet, design review and design notes |
| `tests/` | Tests of the measurements and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | Datasheet plots and the picture of the drawn fine bank |
