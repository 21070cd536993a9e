# Deck text of the model bench

import pytest

from model import decks
from model.tank import Code


def test_tank_ports_come_from_the_assembly():
    ports = decks.tank_ports()
    assert ports[:4] == ["VDD", "VSS", "OUTP", "OUTN"]
    assert "DIV16" in ports and "FINE[0]" in ports


def test_common_deck_sets_the_code_and_an_extra_dither_pin(tmp_path):
    path = tmp_path / "assembly.spice"
    path.write_text(
        "* assembly\n.subckt dco_tank VDD VSS OUTP OUTN MSB[3] MSB[2] MSB[1] MSB[0]\n"
        "+ LSB[4] LSB[3] LSB[2] LSB[1] LSB[0]\n"
        "+ FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0] DITHER DIV16\n"
        "xcoil a b VSS coil\n.ends\n"
    )
    nodes, sources = decks.tank_nodes(Code(8, 16, 129), str(path))
    assert nodes[:4] == ["vdd", "0", "outp", "outn"] and nodes[-2:] == ["dither", "div16"]
    assert "vmsb3 msb3 0 {1*vdd}" in sources and "vlsb0 lsb0 0 {0*vdd}" in sources
    assert "vfine0 fine0 0 {1*vdd}" in sources and "vdither dither 0 0" in sources


def test_unknown_tank_port_fails(tmp_path):
    path = tmp_path / "assembly.spice"
    path.write_text(".subckt dco_tank VDD VSS OUTP OUTN TRIM\n.ends\n")
    with pytest.raises(ValueError):
        decks.tank_nodes(Code(0, 0, 0), str(path))
    path.write_text(".subckt dco VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        decks.tank_ports(str(path))


def test_ac_runs_take_the_tank_level():
    text = decks.banks_deck("header.spice", "netlist.spice", 0.7125)
    assert "vmsb_p msb_p 0 dc 0.7125 ac 0.5" in text and "vdd/2" not in text
    text = decks.fine_deck("header.spice", "netlist.spice", {0, 255}, 0.68, name="deviation")
    assert "vtank_n outn 0 dc 0.68 ac 0.5 180" in text and ">> deviation.dat" in text


def test_core_deck_takes_the_common_mode_capacitance():
    text = decks.core_deck("header.spice", "netlist.spice", [0.4, 0.5], 2.44e9, 30, 2e-12, 1.234e-12)
    assert text.count("0 1.234e-12\n") == 2 and " 2p" not in text


def test_tone_deck_drives_the_swing_and_reads_the_tone():
    text = decks.tone_deck("header.spice", "netlist.spice", "cell.spice", Code(8, 16, 128), 0.61, 1.19, 2.19e9, 4.63e9, 0.01, 20e-9, 5e-12)
    assert "vswing_p outp 0 dc 0 sin(0.61 0.595 2.19e+09)" in text
    assert "vswing_n outn 0 dc 0 sin(0.61 -0.595 2.19e+09)" in text
    assert "vtone_p tank_p outp dc 0 sin(0 0.01 4.63e+09)" in text
    tank = next(line for line in text.splitlines() if line.startswith("xtank "))
    assert tank.split()[1:5] == ["vdd", "0", "tank_p", "tank_n"] and tank.endswith("dco_tank")
    assert "tran 5e-12 2e-08 0 5e-12" in text and "wrdata tone.txt current common" in text
