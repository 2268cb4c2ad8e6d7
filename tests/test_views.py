"""The macro's port-only Verilog and LEF pin table against its schematic."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def schematic_ports():
    lines = (ROOT / "spice/alyinject.spice").read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "alyinject"]:
            ports = words[2:]
            for continued in lines[number + 1:]:
                if not continued.startswith("+"):
                    break
                ports += continued[1:].split()
            return ports
    raise AssertionError("spice/alyinject.spice has no .subckt alyinject")


def blackbox_ports():
    text = (ROOT / "rtl/alyinject_blackbox.v").read_text()
    header = re.search(r"module\s+alyinject\s*\((.*?)\);", text, re.S)
    assert header, "rtl/alyinject_blackbox.v has no module alyinject"
    declarations = [part.strip() for part in header.group(1).split(",")]
    ports = {}
    for declaration in declarations:
        found = re.fullmatch(r"(input|output|inout)\s+wire\s+(\w+)", declaration)
        assert found, f"unread port declaration '{declaration}'"
        ports[found.group(2)] = found.group(1)
    return ports


def pin_table():
    rows = []
    for line in (ROOT / "layout/alyinject.pins").read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            rows.append(fields)
    return rows


def test_blackbox_ports_in_schematic_order():
    assert list(blackbox_ports()) == schematic_ports()


def test_blackbox_directions():
    digital = {"pd": "input", "inj_en": "input", "stopped": "output"}
    digital.update({f"sel{index}": "input" for index in range(8)})
    for name, direction in blackbox_ports().items():
        assert direction == digital.get(name, "inout"), name


def test_pin_table_in_schematic_order():
    assert [row[0] for row in pin_table()] == schematic_ports()
