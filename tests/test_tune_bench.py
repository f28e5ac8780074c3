import re
from pathlib import Path

from benches import tune

RTL = Path(__file__).resolve().parent.parent / "rtl" / "galtone_ctrl.sv"


def localparam(name):
    found = re.search(rf"localparam\s+logic\s+\[\d+:0\]\s+{name}\s*=\s*\d+'d(\d+);", RTL.read_text())
    assert found, f"no localparam {name} in {RTL}"
    return int(found.group(1))


def test_the_benchs_search_length_is_the_controllers():
    half = localparam("HALF_BASE") + localparam("WINDOW_RESET")
    trial = localparam("SETTLE_CLOCKS") + 2 * half + localparam("HOLD_CLOCKS")
    assert tune.WINDOW_RESET == localparam("WINDOW_RESET")
    assert tune.search_clocks() == localparam("WAKE_CLOCKS") + 5 * trial == 764


def test_the_ports_follow_the_controllers_declaration():
    text = RTL.read_text()
    header = text[text.index("module galtone_ctrl ("):text.index(");")]
    ports = re.findall(r"(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", header)
    wanted = {"input": [], "output": []}
    short = {"write_data": "data", "read_data": "read"}
    for direction, msb, name in ports:
        name = short.get(name, name)
        bits = [f"{name}{bit}" for bit in range(int(msb), -1, -1)] if msb else [name]
        wanted[direction] += bits
    assert tune.CTRL_INPUTS == wanted["input"]
    assert tune.CTRL_OUTPUTS == wanted["output"]


class Corner:
    def preamble(self, *groups):
        return "* cells"


def test_one_clock_edge_takes_the_start_write_and_the_clock_outlasts_the_search():
    deck = tune.transient(Corner())
    clock = re.search(r"^Vclk clk 0 pulse\(0 \{vdd\} (\S+) 10n 10n 15n 50n (\d+)\)$", deck, re.MULTILINE)
    write = re.search(r"^Vwrite write 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\} (\S+) \{vdd\} (\S+) 0\)$", deck,
                      re.MULTILINE)
    assert clock and write
    delay, cycles = float(clock.group(1)), int(clock.group(2))
    rise = [delay + 5e-9 + k * tune.CLOCK_PERIOD for k in range(cycles)]  # vdd/2 crossings
    high_from, high_to = float(write.group(2)), float(write.group(3))
    taken = [t for t in rise if high_from < t < high_to]
    assert len(taken) == 1 and abs(taken[0] - tune.START) < 1e-12
    after_start = [t for t in rise if t > tune.START + 1e-12]
    assert len(after_start) >= tune.search_clocks() + 4
