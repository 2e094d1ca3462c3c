import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem" / "cap_unit.sym"
UNIT = ROOT / "build" / "netlist" / "cap_unit.spice"
BANK = ROOT / "build" / "netlist" / "cap_bank.spice"


def symbol_pins(text):
    return re.findall(r"^B 5 .*\{name=(\w+) ", text, re.M)


def subckt_pins(text, name):
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert found, f"no .subckt {name}"
    return found.group(1).split()


def unit_calls(text):
    return [line.split() for line in text.splitlines() if re.match(r"^x\S+ .* cap_unit ", line, re.I)]


def test_symbol_pins_follow_the_unit_subckt():
    # the bank's calls take the symbol's pin order, so it must be the leaf's own
    assert symbol_pins(SYMBOL.read_text()) == subckt_pins(UNIT.read_text(), "cap_unit")


def test_bank_calls_seven_units_and_holds_no_copy():
    text = BANK.read_text()
    assert not re.search(r"^\.subckt cap_unit\b", text, re.M | re.I)
    assert "IS MISSING" not in text
    calls = unit_calls(text)
    weights = sorted(int(re.search(r"weight=(\d+)", " ".join(call)).group(1)) for call in calls)
    assert weights == [1, 2, 4, 8, 16, 32, 64]
    for call in calls:
        weight = int(re.search(r"weight=(\d+)", " ".join(call)).group(1))
        assert call[5] == f"code{weight.bit_length() - 1}"
        assert call[1:5] == ["vdd", "vss", "top", "clear"]


def test_symbol_order_check_catches_a_swap():
    pins = symbol_pins(SYMBOL.read_text())
    swapped = pins[:3] + [pins[4], pins[3]]
    assert swapped != subckt_pins(UNIT.read_text(), "cap_unit")


def test_a_garbled_netlist_fails():
    try:
        subckt_pins("* nothing here\n", "cap_unit")
    except AssertionError:
        return
    raise AssertionError("a netlist without the subckt passed")
