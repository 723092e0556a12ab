import re
from pathlib import Path

import pytest

from metra import netlist

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = sorted((ROOT / "cells").glob("*.sch"))

RAW = """** sch_path: /x/cells/pair.sch
**.subckt pair inp inn outp outn vdd vss
*.ipin inp
N1 outn inp tail vss nmos_lvt l=21n nfin={ 8 } delvtrand={mm*vt_sigma_2fin*sqrt(2/ 8 )*agauss(0,1,1)}
N2 outp inn tail vss nmos_lvt l=21n nfin={ 8 } delvtrand={mm*vt_sigma_2fin*sqrt(2/ 8 )*agauss(0,1,1)}
R1 vdd outn { 1k *res_scale}
R2 vdd outp { 1k *res_scale}
**.ends
.end
"""
SCHEMATIC = """v {xschem version=3.4.6 file_version=1.2}
G {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=tail wire=tia}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
"""


def loads(text):
    return {match[1]: match[2] for match in re.finditer(r"(?m)^Cwire\d+ (\S+) vss \{([^}]*)\}", text)}


# CONVERTER
def test_every_net_but_supplies_gets_one_load():
    text = netlist.convert(RAW, SCHEMATIC, "pair")
    assert set(loads(text)) == {"inp", "inn", "outp", "outn", "tail"}
    assert ".subckt pair inp inn outp outn vdd vss" in text


def test_marked_net_takes_the_doubling_parameter():
    found = loads(netlist.convert(RAW, SCHEMATIC, "pair"))
    assert found["tail"] == "0.15f*cap_scale*tia_wire"
    assert found["outp"] == "0.15f*cap_scale"


def test_transistors_get_junctions_from_their_fin_count():
    text = netlist.convert(RAW, SCHEMATIC, "pair")
    line = next(line for line in text.split("\n") if line.startswith("N1 "))
    area = re.search(r"asej=\{\((.*?)\)\*(\S+?)\}", line)
    perimeter = re.search(r"pdej=\{\((.*?)\)\*(\S+?)\}", line)
    assert area[1].strip() == "8" and perimeter[1].strip() == "8"
    # 27 nm fin pitch by 33 nm of source or drain, and that rectangle's outline
    assert float(area[2]) == pytest.approx(891e-18, rel=1e-3)
    assert float(perimeter[2]) == pytest.approx(120e-9, rel=1e-3)
    assert "adej=" in line and "psej=" in line


def test_junctions_written_by_hand_or_a_transistor_without_fins_fail():
    with pytest.raises(netlist.NetlistError, match="junction geometry"):
        netlist.convert(RAW.replace("l=21n nfin={ 8 }", "l=21n asej=1e-15 nfin={ 8 }", 1), SCHEMATIC, "pair")
    with pytest.raises(netlist.NetlistError, match="no nfin"):
        netlist.convert(RAW.replace("nfin={ 8 } ", "", 1), SCHEMATIC, "pair")


def test_cell_parameters_reach_the_subcircuit_line():
    text = netlist.convert(RAW, SCHEMATIC.replace("G {}", 'G {params="scale=1"}'), "pair")
    assert ".subckt pair inp inn outp outn vdd vss scale=1" in text


@pytest.mark.parametrize("raw, message", [
    (RAW.replace("**.subckt pair", "**.subckt other"), "named the subcircuit"),
    (RAW.replace("**.subckt pair inp inn", "**.subckt pair inp inp"), "more than one pin"),
    (RAW.replace(" vdd vss\n*.ipin", " vdd\n*.ipin"), "no vss port"),
    ("\n".join(line for line in RAW.split("\n") if not line.startswith("**.subckt")), "one '\\*\\*.subckt'"),
    ("\n".join(line for line in RAW.split("\n") if line[:1] not in "NR"), "no devices"),
    (RAW.replace("R1 vdd outn", "E1 vdd outn"), "device kind"),
])
def test_garbled_netlist_fails(raw, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.convert(raw, SCHEMATIC, "pair")


def test_marked_net_missing_from_the_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="marked nets"):
        netlist.convert(RAW, SCHEMATIC.replace("lab=tail", "lab=nowhere"), "pair")


# BUILT LEAF CELLS
def built(schematic):
    path = ROOT / "build" / "cells" / f"{schematic.stem}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlists first")
    return path.read_text()


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_leaf_nets_carry_wire_loads(schematic):
    text = built(schematic)
    body = [line for line in text.split("\n") if line and line[0] not in "*." and not line.startswith("Cwire")]
    ports = re.search(r"(?m)^\.subckt \S+ (.*)$", text)[1].split()
    nets = set(port for port in ports if "=" not in port)
    for line in body:
        nets.update(netlist.device_nodes(line))
    nets -= netlist.SUPPLIES
    assert nets and set(loads(text)) == nets


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_leaf_devices_carry_spread_and_mismatch(schematic):
    text = built(schematic)
    for line in text.split("\n"):
        if re.match(r"(?i)^n", line):
            fins = re.search(r"nfin=\{ (\S+) \}", line)
            assert fins, line
            assert f"delvtrand={{mm*vt_sigma_2fin*sqrt(2/ {fins[1]} )*agauss(0,1,1)}}" in line, line
            for key, per_fin in (("asej", netlist.JUNCTION_AREA), ("adej", netlist.JUNCTION_AREA),
                                 ("psej", netlist.JUNCTION_PERIMETER), ("pdej", netlist.JUNCTION_PERIMETER)):
                assert f"{key}={{({fins[1]})*{per_fin:.4g}}}" in line, line
        elif re.match(r"(?i)^r", line):
            assert line.endswith("*res_scale}"), line
        elif re.match(r"(?i)^c", line):
            assert line.endswith("*cap_scale}") or line.endswith("*cap_scale*tia_wire}"), line
