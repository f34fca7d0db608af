# Liberty entries at the 250 ps slew against a 1 ps step

from pathlib import Path

import pytest

from wamul.char import characterise as char
from wamul.char import ngspice
from wamul.views import liberty_reader

ROOT = Path(__file__).resolve().parents[1]
SLEW_NS = 0.25
LOAD_PF = 0.0005
HOLD_NS = 8.0
TAIL_NS = 3.0
LIMIT_SHARE = 0.05
LIMIT_PS = 2.0

# The seven entries that the characteriser's grid runs once put 13 to 22 ps early.
ENTRIES = [
    ("tt", "ama4_1", "A", "SUM", "negative_unate", "cell_fall"),
    ("tt", "ama1_1", "A", "SUM", "positive_unate", "cell_fall"),
    ("tt", "ama1_1", "B", "SUM", "positive_unate", "cell_fall"),
    ("tt", "ama1_1", "B", "COUT", "positive_unate", "cell_fall"),
    ("tt", "mfa_1", "B", "COUT", "positive_unate", "cell_fall"),
    ("tt", "ama1_1", "A", "SUM", "negative_unate", "cell_fall"),
    ("ss", "ama1_1", "CIN", "SUM", "positive_unate", "cell_rise"),
]


def table_entry(corner: str, cell: str, pin: str, output: str, sense: str, kind: str) -> float:
    """The committed Liberty's entry at the slew and load, in ps."""
    library = liberty_reader.read_liberty(ROOT / "liberty" / corner / f"{cell}.lib")
    group = liberty_reader.find_cell(library, cell)
    found = [timing for out in liberty_reader.output_pins(group) if out.name == output
             for timing in liberty_reader.timings(out) if timing.related_pins == (pin,) and timing.timing_sense == sense]
    assert len(found) == 1, f"{cell} {corner}: {len(found)} timing groups {pin} to {output} {sense}"
    return liberty_reader.grid_value(found[0].tables[kind], SLEW_NS, LOAD_PF) * 1e3


def deck(corner, arc, netlist: Path, edge: str) -> str:
    """Every sensitising side state as a copy of its own, the input rising from the DC operating point
    and falling 8 ns after it reached VDD, both outputs loaded, a largest step of 1 ps."""
    vdd = corner.vdd
    ramp = SLEW_NS / 0.6
    rise_at, fall_at = 0.5, 0.5 + ramp + HOLD_NS
    end = fall_at + ramp + TAIL_NS
    order = char.netlist_ports(netlist, arc.cell)
    first, second = char.directions(arc)
    lines = [f"* {arc.cell} {corner.name} {arc.label} at {SLEW_NS:g} ns and {LOAD_PF:g} pF, 1 ps step",
             *ngspice.model_section(corner.process), f".include {netlist}", f".temp {corner.temp:g}",
             f"vhigh high 0 {vdd:g}"]
    for index, state in enumerate(arc.states):
        nodes = {"VPWR": f"vdd{index}", "VPB": f"vdd{index}", "VGND": "0", "VNB": "0", arc.pin: f"in{index}"}
        nodes |= {pin: "high" if level else "0" for pin, level in state}
        nodes |= {output: f"{output.lower()}{index}" for output in arc.outputs}
        lines += [f"vdd{index} vdd{index} 0 {vdd:g}",
                  f"vin{index} in{index} 0 pwl(0 0 {rise_at:g}n 0 {rise_at + ramp:.6g}n {vdd:g} "
                  f"{fall_at:.6g}n {vdd:g} {fall_at + ramp:.6g}n 0)",
                  f"x{index} {' '.join(nodes[port] for port in order)} {arc.cell}"]
        lines += [f"c{output.lower()}{index} {output.lower()}{index} 0 {LOAD_PF:g}p" for output in arc.outputs]

        # take the output edge that the wanted input edge causes
        trigger, start = ("rise", rise_at) if edge == first else ("fall", fall_at)
        lines.append(f".meas tran delay{index} trig v(in{index}) val={vdd / 2:g} {trigger}=1 td={start - 0.001:g}n "
                     f"targ v({arc.output.lower()}{index}) val={vdd / 2:g} {edge}=1 td={start - 0.001:g}n")
    lines += [f".tran 1p {end:.6g}n 0 1p", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner_name, cell, pin, output, sense, kind", ENTRIES,
                         ids=[f"{corner} {cell} {pin}-{output} {sense.split('_')[0]} {kind}"
                              for corner, cell, pin, output, sense, kind in ENTRIES])
def test_entry_holds_against_a_fine_step(corner_name, cell, pin, output, sense, kind, tmp_path, say):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"no {netlist}; run make char first"
    corner = char.CORNERS[corner_name]
    arc, = [arc for arc in char.arcs(cell) if (arc.pin, arc.output, arc.sense) == (pin, output, sense)]
    edge = kind.split("_")[1]
    table = table_entry(corner_name, cell, pin, output, sense, kind)

    # run every side state and take the slowest
    values, failed = ngspice.measures(ngspice.run(tmp_path, deck(corner, arc, netlist.resolve(), edge)))
    assert not failed, f"measures found nothing: {sorted(failed)}"
    delays = {char.state_label(state): values[f"delay{index}"] * 1e12 for index, state in enumerate(arc.states)}
    slowest = max(delays, key=delays.get)
    simulated = delays[slowest]
    error = table - simulated
    say(f"{corner_name} {cell} {arc.label} {kind} at {SLEW_NS * 1e3:g} ps and {LOAD_PF * 1e3:g} fF: Liberty "
        f"{table:.1f} ps, 1 ps step {simulated:.1f} ps at side {slowest} ({error:+.1f} ps, "
        f"{100 * error / simulated:+.2f} %)")
    assert abs(error) <= max(LIMIT_SHARE * simulated, LIMIT_PS), \
        f"the Liberty entry is {error:+.1f} ps off a 1 ps step; run make char views"
