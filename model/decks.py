# Decks of the model bench

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ASSEMBLY = os.path.join(ROOT, "spice", "dco.spice")
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BOUNDARY_CELL = "sky130_fd_sc_hd__buf_1"

# AC points, from below the all-zero code at slow to above the all-ones code at fast
AC_POINTS = 10
AC_START = 1.6e9
AC_STOP = 3.4e9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

MSB_PINS = ["msb3", "msb2", "msb1", "msb0"]
LSB_PINS = ["lsb4", "lsb3", "lsb2", "lsb1", "lsb0"]
FINE_PINS = ["fine7", "fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]


def boundary_cell(pdk_root):
    # Copy the one standard cell that the assembly instantiates out of the kit's library
    path = os.path.join(pdk_root, CELL_LIBRARY)
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", BOUNDARY_CELL]:
                inside = True
            if inside:
                lines.append(line)
                if fields and fields[0].lower() == ".ends":
                    return "".join(lines)
    raise ValueError(f"{path}: no complete subcircuit {BOUNDARY_CELL}")


def preamble(title, header, netlist, cell=None):
    lines = [title, f".include {header}", f".include {netlist}"]
    if cell:
        lines.append(f".include {cell}")
        lines.append(f".include {ASSEMBLY}")
    return "\n".join(lines) + "\n"


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_levels(code):
    return bits(code.msb, 4) + bits(code.lsb, 5) + bits(code.fine, 8)


def banks_deck(header, netlist, level):
    return preamble("Model bank capacitance, MSB and LSB banks", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vmsb_p msb_p 0 dc {level:.6g} ac 0.5
vmsb_n msb_n 0 dc {level:.6g} ac 0.5 180
vlsb_p lsb_p 0 dc {level:.6g} ac 0.5
vlsb_n lsb_n 0 dc {level:.6g} ac 0.5 180
xmsb vdd 0 msb_p msb_n {" ".join(MSB_PINS)} msb_bank
xlsb vdd 0 lsb_p lsb_n {" ".join(LSB_PINS)} lsb_bank
{"".join(f"v{pin} {pin} 0 0{chr(10)}" for pin in MSB_PINS + LSB_PINS)}
.control
* take this corner's supply from the operating point
op
let supply = v(vdd)
setplot const
let level_high = op1.supply
let counter = 0

* LSB code k and MSB code k mod 16, each bank on its own tank sources
while counter < 32
  let rest = counter
  foreach bit 0 1 2 3 4
    let level = (rest - 2*floor(rest/2))*level_high
    alter vlsb$bit dc = $&level
    if $bit < 4
      alter vmsb$bit dc = $&level
    end
    let rest = floor(rest/2)
  end
  ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}
  let c_msb = -imag(i(vmsb_p))/(2*pi*real(frequency))
  let c_lsb = -imag(i(vlsb_p))/(2*pi*real(frequency))
  let g_msb = -real(i(vmsb_p))
  let g_lsb = -real(i(vlsb_p))
  let point = 0
  while point < length(frequency)
    let code = const.counter
    let frequency_hz = real(frequency[point])
    let msb_f = c_msb[point]
    let msb_s = g_msb[point]
    let lsb_f = c_lsb[point]
    let lsb_s = g_lsb[point]
    print code frequency_hz msb_f msb_s lsb_f lsb_s >> banks.dat
    let point = point + 1
  end
  destroy $curplot
  let const.counter = const.counter + 1
end
.endc
.end
"""


def fine_deck(header, netlist, fine_codes, level, name="fine"):
    codes = sorted(set(fine_codes))
    sweep = "\n".join(
        "\n".join(
            [f"* fine code {code}"]
            + [f"alter vline{7 - index} dc = {'$&level_high' if level else '0'}" for index, level in enumerate(bits(code, 8))]
            + [
                f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                "let c_fine = -imag(i(vtank_p))/(2*pi*real(frequency))",
                "let g_fine = -real(i(vtank_p))",
                "let point = 0",
                "while point < length(frequency)",
                f"  let code = {code}",
                "  let frequency_hz = real(frequency[point])",
                "  let fine_f = c_fine[point]",
                "  let fine_s = g_fine[point]",
                f"  print code frequency_hz fine_f fine_s >> {name}.dat",
                "  let point = point + 1",
                "end",
                "destroy $curplot",
                "setplot const",
            ]
        )
        for code in codes
    )
    return preamble("Model bank capacitance, fine bank", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vtank_p outp 0 dc {level:.6g} ac 0.5
vtank_n outn 0 dc {level:.6g} ac 0.5 180
xfine vdd 0 outp outn line7 line6 line5 line4 line3 line2 line1 line0 0 fine_bank
{"".join(f"vline{bit} line{bit} 0 0{chr(10)}" for bit in reversed(range(8)))}
.control
* take this corner's supply from the operating point
op
let supply = v(vdd)
setplot const
let level_high = op1.supply

{sweep}
.endc
.end
"""


def core_deck(header, netlist, amplitudes, frequency, periods, step, common_capacitance):
    drives = "".join(
        f"""
* {amplitude:g} V peak
ibias{index} ibias{index} 0 25u
xcore{index} vdd 0 vdd ibias{index} outp{index} outn{index} dco_core
vdrive_p{index} outp{index} cm{index} dc 0 sin(0 {amplitude / 2:g} {frequency:g})
vdrive_n{index} outn{index} cm{index} dc 0 sin(0 {-amplitude / 2:g} {frequency:g})
ccm{index} cm{index} 0 {common_capacitance:.6g}
"""
        for index, amplitude in enumerate(amplitudes)
    )
    currents = " ".join(f"current{index}" for index in range(len(amplitudes)))
    return preamble("Model core admittance against swing", header, netlist) + f"""
vdd vdd 0 {{vdd}}

* Each core is driven by a pure differential sine. Its common mode floats on
* the tank's own common-mode capacitance, so that it settles where the core's
* currents balance, as in the oscillator.
{drives}
.option rshunt=1e10

.control
tran {step:g} {periods / frequency:g} 0 {step:g}
{chr(10).join(f"let current{index} = (i(vdrive_n{index}) - i(vdrive_p{index}))/2" for index in range(len(amplitudes)))}
linearize {currents}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata core.txt {currents}
.endc
.end
"""


def sweep_deck(header, netlist, cell, codes, supply, stop, step):
    pins = MSB_PINS + LSB_PINS + FINE_PINS
    runs = []
    for index, code in enumerate(codes):
        runs.append(f"* code {tuple(code)}")
        runs += [f"alter v{pin} dc = {level * supply:g}" for pin, level in zip(pins, code_levels(code))]
        runs += [
            f"tran {step:g} {stop:g} 0 {step:g}",
            "let tank = v(outp) - v(outn)",
            "let common = (v(outp) + v(outn))/2",
            f"wrdata sweep{index}.txt tank common",
            "destroy $curplot",
            "",
        ]
    return preamble("Model calibration and comparison codes, one kicked transient a code", header, netlist, cell) + f"""
* KLU, because the extracted fine array's coupling fills the matrix
.option klu

* supplies and bias
vdd vdd 0 {{vdd}}
ibias ibias 0 25u
ven en_src 0 {{vdd}}
ren en_src en 50

* code bits, set before each run
{"".join(f"v{pin} {pin} 0 dc 0{chr(10)}" for pin in pins)}
xdco vdd 0 en ibias outp outn {" ".join(pins)} 0 div16 dco
cpa_p outp 0 30f
cpa_n outn 0 30f
xload div16 0 0 vdd vdd load {BOUNDARY_CELL}

* kick the tank apart
ikick outn outp pulse(0 2m 0 20p 20p 100p 1)

* Leakage alone sets the divider's dynamic nodes at DC. A noiseless 10 Gohm
* from every node defines them, so each run starts from the enabled core.
.option rshunt=1e10

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* Each code starts from its own operating point, because an MSB or LSB change
* inside one transient leaves the bank plates drifting for hundreds of ns.
{chr(10).join(runs)}
.endc
.end
"""


def tank_ports(path=ASSEMBLY):
    # Read the port names of dco_tank from the assembly, continuation lines included
    ports, inside = None, False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", "dco_tank"]:
                ports, inside = fields[2:], True
            elif inside and fields[:1] == ["+"]:
                ports += fields[1:]
            elif inside:
                break
    if not ports:
        raise ValueError(f"{path}: no subcircuit dco_tank")
    return ports


def tank_nodes(code, path=ASSEMBLY):
    # Map each port of dco_tank to a node, and set the code's bits and any idle input
    pins = dict(zip(MSB_PINS + LSB_PINS + FINE_PINS, code_levels(code)))
    fixed = {"VDD": "vdd", "VSS": "0", "OUTP": "outp", "OUTN": "outn", "DIV16": "div16"}
    nodes, sources = [], []
    for port in tank_ports(path):
        name = port.lower().replace("[", "").replace("]", "")
        if port in fixed:
            nodes.append(fixed[port])
        elif name in pins:
            nodes.append(name)
            sources.append(f"v{name} {name} 0 {{{pins[name]}*vdd}}")
        elif name == "dither":
            nodes.append(name)
            sources.append(f"v{name} {name} 0 0")
        else:
            raise ValueError(f"dco_tank port {port} has no node in the common-mode deck")
    return nodes, sources


def common_deck(header, netlist, cell, code, level, frequency):
    nodes, sources = tank_nodes(code)
    return preamble("Model common-mode capacitance of the tank", header, netlist, cell) + f"""
.option klu

* supply and code
vdd vdd 0 {{vdd}}
{chr(10).join(sources)}

* both tank nodes driven together at the tank's DC level
vcm_p outp 0 dc {level:.6g} ac 1
vcm_n outn 0 dc {level:.6g} ac 1
xtank {" ".join(nodes)} dco_tank
cpa_p outp 0 30f
cpa_n outn 0 30f
xload div16 0 0 vdd vdd load {BOUNDARY_CELL}

* Leakage alone sets the divider's dynamic nodes at DC. A noiseless 10 Gohm
* from every node defines them.
.option rshunt=1e10

.control
ac lin 1 {frequency:g} {frequency:g}
let current = i(vcm_p) + i(vcm_n)
let common_f = -imag(current)/(2*pi*real(frequency))
let common_s = -real(current)
print common_f common_s > common.dat
.endc
.end
"""


def tone_deck(header, netlist, cell, code, level, amplitude, frequency, tone, tone_amplitude, stop, step):
    nodes, sources = tank_nodes(code)
    nodes = [{"outp": "tank_p", "outn": "tank_n"}.get(node, node) for node in nodes]
    return preamble("Model common-mode capacitance of the swinging tank", header, netlist, cell) + f"""
.option klu

* supply and code
vdd vdd 0 {{vdd}}
{chr(10).join(sources)}

* the calibration code's swing, and a common-mode tone in series on both sides
vswing_p outp 0 dc 0 sin({level:.6g} {amplitude / 2:.6g} {frequency:.8g})
vswing_n outn 0 dc 0 sin({level:.6g} {-amplitude / 2:.6g} {frequency:.8g})
vtone_p tank_p outp dc 0 sin(0 {tone_amplitude:g} {tone:.8g})
vtone_n tank_n outn dc 0 sin(0 {tone_amplitude:g} {tone:.8g})
xtank {" ".join(nodes)} dco_tank
cpa_p tank_p 0 30f
cpa_n tank_n 0 30f
xload div16 0 0 vdd vdd load {BOUNDARY_CELL}

* Leakage alone sets the divider's dynamic nodes at DC. A noiseless 10 Gohm
* from every node defines them.
.option rshunt=1e10

.save i(vtone_p) i(vtone_n) v(tank_p) v(tank_n)
.control
tran {step:g} {stop:g} 0 {step:g}
let current = -(i(vtone_p) + i(vtone_n))
let common = (v(tank_p) + v(tank_n))/2
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata tone.txt current common
.endc
.end
"""


def noise_deck(header, netlist, cell, code, start, stop, points):
    levels = code_levels(code)
    pins = MSB_PINS + LSB_PINS + FINE_PINS
    return preamble("Model noise and tank loss at the estimation code", header, netlist, cell) + f"""
* supplies and bias
vdd vdd 0 {{vdd}}
ibias ibias 0 25u
ven en 0 {{vdd}}

* estimation code
{"".join(f"v{pin} {pin} 0 {{{level}*vdd}}{chr(10)}" for pin, level in zip(pins, levels))}
* core and tank joined through current probes
xcore vdd 0 en ibias core_p core_n dco_core
vprobe_p outp core_p 0
vprobe_n outn core_n 0
xtank vdd 0 outp outn {" ".join(pins)} 0 div16 dco_tank
cpa_p outp 0 30f
cpa_n outn 0 30f
xload div16 0 0 vdd vdd load {BOUNDARY_CELL}

* differential test current, into OUTP and out of OUTN
itest outn outp dc 0 ac 1

* Leakage alone sets the divider's dynamic nodes at DC, so Newton would fail on
* the enabled core. A noiseless 10 Gohm from every node defines them.
.option rshunt=1e10

.control
op
let outp_v = v(outp)
let outn_v = v(outn)
print outp_v outn_v

* tank loss and capacitance around the estimate, the core left out
ac lin {points} {start:g} {stop:g}
let vdiff = v(outp) - v(outn)
let ytotal = 1/vdiff
let ycore = (i(vprobe_p) - i(vprobe_n))/2/vdiff
let ytank = ytotal - ycore
let g_tank = real(ytank)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata tank.txt g_tank
destroy $curplot

* equivalent differential noise current at the tank
noise v(outp,outn) itest lin {points} {start:g} {stop:g}
setplot noise1
let input_noise = inoise_spectrum
wrdata noise.txt input_noise
.endc
.end
"""
