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

The table below is `spec/table.md` of the CI run of commit e1ef76e
(`signoff run signoff/dco.toml`, every corner: tt, slow, cold and fast). Every
analog figure comes from the schematic with estimated wire loads, because no
block is drawn yet; "met on the schematic" says so. The logic rows come from
the Icarus testbench of the RTL. The model rows are not measured yet, because
the model bench is not built, and nor are the flow rows. The verdict of that
run is `SIGNOFF OPEN`: every failure stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency with MSB, LSB and FINE all zero (transistors, fine bank extracted) | at most 2.4 | 2.337 | GHz | fast | 2.0364 | 2.337 | met on the schematic |
| Frequency with MSB, LSB and FINE all ones (transistors, fine bank extracted) | at least 2.48 | 2.7751 | GHz | slow | 2.7751 | 3.0961 | met on the schematic |
| Largest LSB step over the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.67191 |  | fast | 0.51529 | 0.67191 | met on the schematic |
| Largest MSB step over the LSB range plus the fine range, from the banks' capacitance at 2.44 GHz (transistors, fine bank extracted) | at most 1 | 0.58414 |  | fast | 0.47204 | 0.58414 | met on the schematic |
| Smallest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at least 10 | 18.085 | kHz | fast | 18.085 | 36.165 | met on the schematic |
| Largest of the 255 fine steps, from the bank's capacitance at 2.44 GHz (fine bank extracted) | at most 60 | 36.165 | kHz | cold | 18.085 | 36.165 | met on the schematic |
| Smallest fine step in 30 mismatch samples at typical (fine bank extracted) | at least 10 | 19.071 | kHz | tt sample 16 | 19.071 | 25.639 | met on the schematic |
| Largest fine step in 30 mismatch samples at typical (fine bank extracted) | at most 60 | 35.063 | kHz | tt sample 3 | 26.621 | 35.063 | met on the schematic |
| Time from EN to 80 % of the final differential amplitude, from seeded noise sized by .noise (transistors) | at most 200 | 56.676 | ns | slow | 49.14 | 56.676 | met on the schematic |
| Time from EN until DIV16 toggles at the tank frequency over 16, through the self-biased buffer (transistors) | at most 200 | 59.854 | ns | cold | 53.657 | 59.854 | met on the schematic |
| Phase margin of the buffer's self-bias loop, broken at its feedback resistor (transistors) | at least 45 | 67.143 | deg | cold | 67.143 | 91.658 | met on the schematic |
| Small-signal negative conductance over the tank loss, worse band end (transistors) | at least 2 | 2.2403 |  | slow sample 15 | 2.2403 | 2.4793 | met on the schematic |
| Counter reading against the model's divided count over a 100 ns mask (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply power of the oscillating, dividing circuit (transistors) | at most 5 | 3.5231 | mW | tt | 3.5231 | 3.5231 | met on the schematic |
| Both counts of the estimation sequence against the model's divided counts (transistors with d_cosim) | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| GAIN_LOCK at the end of the sequence, 1 when set (transistors with d_cosim) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Tank frequency during the FINE all-high mask less that during the all-low mask, 255 fine steps of 10 to 60 kHz (transistors with d_cosim) | at least 2.55, at most 15.3 | 7.1486 | MHz | tt | 7.1486 | 7.1486 | met on the schematic |
| Estimated step against the true mean fine step with a mask of 2^15 reference cycles (model) | at most 3 |  | % |  |  |  | not measured |
| Model frequency against the transistors, worst of five codes (model and transistors) | at most 0.5 |  | % |  |  |  | not measured |
| Leeson estimate at 1 MHz offset from .noise (model, an estimate) | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Bit 7 of the fine bank, time to settle within 1 % of its capacitance step over ln(100), driver included (transistors) | at most 10 | 1.6889 | ns | slow | 1.066 | 1.6889 | met on the schematic |
| Tank frequency over DIV16 frequency, buffer and divider from a 2.4 GHz tank swing (transistors) | at least 15.99, at most 16.01 | 16 |  | slow | 16 | 16 | met on the schematic |
| DIV16 edges after 20 ns with no tank swing, so that a stopped oscillator gives no count (transistors) | at most 0 | 0 |  | tt swing=1e-06 | 0 | 0 | met on the schematic |
| Peak voltage on an off MSB or LSB unit's bottom plate at the top code, against the kit's 1.95 V limit for nfet_01v8 (transistors) | at most 1.95 | 1.8311 | V | fast | 1.6304 | 1.8311 | met on the schematic |

The last four rows are the project's own: settling of fine bit 7, the
divider's ratio, the divider at rest with no tank swing, and the voltage on an
off bank unit's plates.

### CI time

That CI run took 26.9 minutes of wall time on 8 cores, 26.6 of them in the
signoff run. The CPU time of each bench is taken from the time stamps of its
ngspice deck and log in `build/signoff/dco/spec`, one thread a run.

| Bench | Runs | CPU minutes | Longest run (minutes) |
|---|---|---|---|
| band | 4 | 28.4 | 7.9 |
| counter | 4 | 39.5 | 11.7 |
| sequence | 1 | 17.5 | 17.5 |
| startup | 4 | 22.5 | 6.0 |
| fine (4 corners and 30 samples) | 34 | 15.7 | 0.5 |
| settle | 4 | 3.5 | 1.0 |
| gm (30 samples at slow) | 30 | 2.0 | 0.1 |
| divider, tuning, loop | 16 | 1.6 | 0.2 |
| Total | 97 | 130.7 | |

The sequence run sets the floor of the wall time. A transient of the whole
circuit costs about 20 ms of CPU a time point, most of it in the 510 fine-bank
transistors.

## Getting started

The project needs the `signoff` command (the project's sign-off, installed on
the design machines), ngspice 45 with XSPICE `d_cosim` and its Icarus bridge,
xschem, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure stands on the pending list, `signoff/pending`.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, netlists the schematics, builds the logic, and runs the whole circuit with its logic through one estimation at typical, printing its figures |
| `make test` | Installs the Python packages, builds everything, and runs the tests (`python3 -m pytest -q tests`) |

`make signoff` runs every check of `signoff/dco.toml` at every corner, which is
what CI does (`bash .ci/run`).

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
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design notes |
| `tools/` | Datasheet plots and the picture of the drawn fine bank |
