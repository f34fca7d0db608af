# Energy booking

import itertools
import os
import re
import sys
from pathlib import Path

import pytest

from wamul.char import characterise as char
from wamul.char import liberty, ngspice
from wamul.char.characterise import CORNERS, SKEW_POINT, CharacterisationError, Point, evaluate, pins

ROOT = Path(__file__).resolve().parents[1]
POWER = ROOT / "tests" / "cases" / "power"
PYTHON = str(Path(sys.executable))
FA = "sky130_fd_sc_hd__fa_1"

SLEWS = (0.01, 0.05, 0.6)
LOADS = (0.0005, 0.006, 0.012, 0.05)
SKEW = SLEWS.index(SKEW_POINT[0]) * len(LOADS) + LOADS.index(SKEW_POINT[1])

# The same input edges through OpenSTA and ngspice must agree this closely
BAR = 0.10
LOAD_PF = 0.006
TIMESCALES = {"1ps": 1e-12, "1ns": 1e-9, "10ps": 1e-11, "100ps": 1e-10}


def arc_of(cell, pin, output, sense):
    return next(arc for arc in char.arcs(cell) if (arc.pin, arc.output, arc.sense) == (pin, output, sense))


def table_point(delay_ps, energy_fj) -> Point:
    return Point({"rise": delay_ps * 1e-12, "fall": delay_ps * 1e-12}, {"rise": 1e-11, "fall": 1e-11},
                 {"rise": energy_fj * 1e-15, "fall": 2 * energy_fj * 1e-15}, {"rise": 0.0, "fall": 0.0})


def grid(delays, energies):
    """One state's points from per-point delays (ps) and energies (fJ), row by row."""
    return [table_point(delay, energy) for delay, energy in zip(delays, energies)]


# Split among the outputs that switch

# ama4_1 COUT<-A: CIN high with B low also switches SUM (s01), every other side state
# switches COUT alone (s00 shown here).
AMA4_COUT = arc_of("ama4_1", "A", "COUT", "positive_unate")
ALONE = (("B", 0), ("CIN", 0))
SHARED = (("B", 0), ("CIN", 1))


@pytest.mark.parametrize("slower", ["alone", "shared"])
def test_edge_energy_is_split_among_switching_outputs(say, slower):
    assert char.switching(AMA4_COUT, ALONE) == ("COUT",)
    assert char.switching(AMA4_COUT, SHARED) == ("COUT", "SUM")
    count = len(SLEWS) * len(LOADS)
    fast, slow = [50.0] * count, [60.0] * count
    states = {ALONE: grid(slow if slower == "alone" else fast, [10.0] * count),
              SHARED: grid(slow if slower == "shared" else fast, [30.0] * count)}
    expected = 10.0 if slower == "alone" else 15.0
    for order in itertools.permutations(states):
        result = char.combine(AMA4_COUT, {state: states[state] for state in order}, SLEWS, LOADS)
        booked = result.energy["rise"][1][1] * 1e15
        say(f"ama4_1 COUT<-A, {slower} state slower, order {[char.state_label(state) for state in order]}: "
            f"booked {booked:.2f} fJ from {result.booked['rise']}")
        assert booked == pytest.approx(expected)
        assert result.energy["fall"][1][1] * 1e15 == pytest.approx(2 * expected)


def test_energy_table_does_not_jump_where_slowest_state_changes(say):
    # ama4_1 COUT<-A rise_power read 0.0085 pJ at 6 fF and 0.0244 pJ at 12 fF, because the
    # state slowest at 12 fF also switches SUM. The delays here cross the same way.
    alone_delays, shared_delays, alone_energy, shared_energy = [], [], [], []
    for slew in SLEWS:
        for load in LOADS:
            alone_delays.append(60.0 if load <= 0.006 else 70.0)
            shared_delays.append(55.0 if load <= 0.006 else 80.0)
            alone_energy.append(8.0 + 20 * load)
            shared_energy.append(24.0 + 20 * load)
    for order in ((ALONE, SHARED), (SHARED, ALONE)):
        grids = {ALONE: grid(alone_delays, alone_energy), SHARED: grid(shared_delays, shared_energy)}
        result = char.combine(AMA4_COUT, {state: grids[state] for state in order}, SLEWS, LOADS)
        row = [value * 1e15 for value in result.energy["rise"][1]]
        chosen = result.chosen["rise"][1]
        say(f"delay from {chosen}, energy row {', '.join(f'{value:.2f}' for value in row)} fJ "
            f"from {result.booked['rise']}")
        assert chosen == ["s00", "s00", "s01", "s01"]
        assert row == pytest.approx([8.0 + 20 * load for load in LOADS])
        assert row[2] / row[1] < 1.1


@pytest.mark.parametrize("order", ["positive first", "negative first"])
def test_senses_are_weighted_by_their_side_states(say, order):
    # Three side states give A->SUM positive and one negative on this made-up function.
    functions = {"COUT": "A&B&CIN", "SUM": "(A&!(B&CIN))|(!A&B&CIN)"}
    arcs = {arc.sense: arc for arc in char.arcs("madeup", ("A", "B", "CIN"), functions) if arc.output == "SUM" and arc.pin == "A"}
    assert len(arcs["positive_unate"].states) == 3 and len(arcs["negative_unate"].states) == 1
    tables = {"positive_unate": 4e-15, "negative_unate": 8e-15}
    results = [char.ArcResult(arcs[sense], (0.05,), (0.006,), {}, {}, {"rise": [[value]], "fall": [[value]]}, {})
               for sense, value in tables.items()]
    results = results if order == "positive first" else results[::-1]
    result = char.CellResult("madeup", CORNERS["tt"], 1.0, results, {}, {})
    energy = liberty.pin_energy(result, "SUM", results, "rise")[0][0]
    say(f"{order}: positive 4 fJ over 3 states, negative 8 fJ over 1 state, booked {energy * 1e15:.2f} fJ")
    assert energy == pytest.approx(5e-15)


def test_table_without_the_skew_point_fails(say):
    count = 2 * len(LOADS)
    with pytest.raises(CharacterisationError, match="skew point") as caught:
        char.combine(AMA4_COUT, {ALONE: grid([50.0] * count, [1.0] * count)}, (0.01, 0.051), LOADS)
    say(f"refused: {caught.value}")


def test_missing_energy_measure_fails(say):
    arc = arc_of("mfa_1", "A", "SUM", "positive_unate")
    plan = char.Schedule(0.05, 0.006, (0.5, 9.0), 18.0, ((0.5, 1.0), (9.0, 9.5)), ())
    lines = []
    for direction, edge, start in (("rise", "first", 0.5), ("fall", "second", 9.0)):
        for share, offset in (("20", 0.05), ("50", 0.07), ("80", 0.09)):
            at = start + offset if direction == "rise" else start + 0.14 - offset
            lines.append(f"p0_{direction}_at{share} = {at * 1e-9:e}")
        lines += [f"p0_{direction}_supply = -1e-14", f"p0_{edge}_input = 2e-15", f"p0_{edge}_leak = -1e-12"]
    lines += ["p0_first_settled = 1.8", "p0_second_settled = 0.0", "p0_start_leak = -1e-12"]
    log = "\n".join(lines) + "\n"
    point, = char.read_grid(log, arc, [plan], CORNERS["tt"])
    say(f"full log: rise energy {point.energy['rise'] * 1e15:.2f} fJ")
    for name in ("p0_rise_supply", "p0_fall_supply"):
        with pytest.raises(CharacterisationError, match=name) as caught:
            char.read_grid(log.replace(f"{name} = -1e-14\n", ""), arc, [plan], CORNERS["tt"])
        say(f"without {name}: {caught.value}")


@pytest.mark.parametrize("output_slew_ns, bound", [(0.5, "SETTLE_NS"), (3.6, "SETTLE_SLEWS")])
def test_span_outlasts_a_slow_output_edge(say, output_slew_ns, bound):
    # ama1_1 COUT<-B at ss, 0.1 ns and 0.1 pF: 2.77 ns delay, 3.6 ns output slew
    arc = arc_of("ama1_1", "B", "COUT", "positive_unate")
    delay = {"rise": 2.77e-9, "fall": 1.1e-9}
    plan = char.schedule(arc, 0.1, 0.1, delay, {"rise": output_slew_ns * 1e-9, "fall": 1e-9})
    ramp = 0.1 / (char.SLEW_HIGH - char.SLEW_LOW)
    crossing = plan.edges[0] + ramp / 2 + 2.77
    after = plan.edges[1] - crossing
    say(f"output slew {output_slew_ns} ns: the rise span runs {after:.2f} ns past the crossing, "
        f"{after / output_slew_ns:.2f} slews")
    assert after >= char.SETTLE_SLEWS * output_slew_ns - 1e-9
    if bound == "SETTLE_SLEWS":
        assert after == pytest.approx(char.SETTLE_SLEWS * output_slew_ns)
    else:
        assert plan.edges[1] - plan.edges[0] == pytest.approx(ramp + char.SETTLE_NS)


# Small known VCDs

def read_vcd(path: Path, cell: str):
    """Start levels, input edges (time in s, pin, level) and the end time (s) of a one-cell VCD,
    whose output values must follow the cell's functions."""
    inputs, functions = pins(cell)
    text = path.read_text()
    header, _, body = text.partition("$enddefinitions $end")
    scale = re.search(r"\$timescale\s+(\S+)\s+\$end", header)
    if not body or not scale or scale[1] not in TIMESCALES:
        raise ValueError(f"{path}: no definitions or no known timescale")
    names = dict(re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\w+)\s+\$end", header))
    if sorted(names.values()) != sorted(inputs + tuple(functions)):
        raise ValueError(f"{path}: signals {sorted(names.values())} are not the pins of {cell}")
    def check(time):
        if any(name not in levels for name in names.values()):
            raise ValueError(f"{path}: not every signal has a value at {time}")
        if any(levels[output] != evaluate(function, levels) for output, function in functions.items()):
            raise ValueError(f"{path}: outputs at {time} do not follow {cell}'s functions")

    levels, edges, start, time = {}, [], {}, None
    for word in body.split():
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            if time is not None:
                check(time)
            time = int(word[1:])
            continue
        match = re.fullmatch(r"([01])(\S+)", word)
        if not match or match[2] not in names or time is None:
            raise ValueError(f"{path}: unreadable value {word!r}")
        pin, level = names[match[2]], int(match[1])
        if pin in inputs and time > 0:
            edges.append((time * TIMESCALES[scale[1]], pin, level))
        levels[pin] = level
        if time == 0:
            start[pin] = level
    if time is None or not edges:
        raise ValueError(f"{path}: no input edge")
    check(time)
    return {pin: start[pin] for pin in inputs}, edges, time * TIMESCALES[scale[1]]


def test_garbled_vcd_fails(say, tmp_path):
    good = (POWER / "exact_adder.vcd").read_text()
    cases = {"wrong output": good.replace("#7000\n1\"\n1$", "#7000\n1\"\n0$"),
             "garbled value": good.replace("#7000\n1\"", "#7000\nx\""),
             "no timescale": good.replace("$timescale 1ps $end", "")}
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.vcd"
        path.write_text(text)
        with pytest.raises(ValueError) as caught:
            read_vcd(path, "mfa_1")
        say(f"{name}: {caught.value}")


# ngspice on the extracted netlist

def reference_deck(cell: str, netlist: Path, start: dict, edges: list, end: float) -> tuple[str, list]:
    """The VCD's input edges at 50 ps (20 % to 80 %) on the extracted cell with 6 fF on every
    output, with the supply charge and leakage of every span between edges measured."""
    corner = CORNERS["tt"]
    vdd = corner.vdd
    ramp = SKEW_POINT[0] / (char.SLEW_HIGH - char.SLEW_LOW)
    inputs, functions = pins(cell)
    order = char.netlist_ports(netlist, cell)
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"} | {pin: f"in_{pin}" for pin in inputs}
    nodes |= {output: f"out_{output}" for output in functions}
    lines = [f"* wamul energy booking reference {cell}", *ngspice.model_section(corner.process), f".include {netlist}",
             f".temp {corner.temp:g}", f"vdd vdd 0 {vdd:g}", f"x0 {' '.join(nodes[port] for port in order)} {cell}"]
    lines += [f"c_{output} out_{output} 0 {LOAD_PF:g}p" for output in functions]

    # drive each input through its edges
    for pin in inputs:
        level = start[pin] * vdd
        corners = [f"0 {level:g}"]
        for time, name, new in edges:
            if name == pin:
                corners += [f"{time * 1e9:.6g}n {level:g}", f"{time * 1e9 + ramp:.6g}n {new * vdd:g}"]
                level = new * vdd
        lines.append(f"v_{pin} in_{pin} 0 pwl({' '.join(corners)})")

    # measure each span from one edge to the next
    times = [time * 1e9 for time, _, _ in edges] + [end * 1e9]
    lines.append(f".meas tran leak_start avg i(vdd) from={times[0] - 1:g}n to={times[0] - 0.01:g}n")
    for index, (first, second) in enumerate(zip(times, times[1:])):
        lines += [f".meas tran supply_{index} integ i(vdd) from={first:g}n to={second:g}n",
                  f".meas tran leak_{index} avg i(vdd) from={second - 1:g}n to={second - 0.01:g}n"]
    lines += [f".tran 1p {end * 1e9 + 0.01:g}n 0 10p", ".end"]
    return "\n".join(lines) + "\n", times


def spice_energy(cell: str, netlist: Path, vcd: Path, folder: Path, polled) -> float:
    """Internal energy (J) of the VCD's edges: supply energy less leakage and less C V^2 of every
    rising output."""
    start, edges, end = read_vcd(vcd, cell)
    deck, times = reference_deck(cell, netlist, start, edges, end)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = polled(["ngspice", "-b", "deck.sp"], polls=120, cwd=folder, env=environment)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {folder / 'run.log'}"
    values, failed = ngspice.measures(done.stdout)
    names = ["leak_start"] + [f"{kind}_{index}" for index in range(len(edges)) for kind in ("supply", "leak")]
    missing = [name for name in names if name in failed or name not in values]
    assert not missing, f"ngspice measured no {', '.join(missing)}; see {folder / 'run.log'}"

    # take out leakage and the charge left on rising loads
    vdd = CORNERS["tt"].vdd
    energy, before = 0.0, values["leak_start"]
    for index, (first, second) in enumerate(zip(times, times[1:])):
        leak = -0.5 * (before + values[f"leak_{index}"])
        energy += -values[f"supply_{index}"] * vdd - leak * vdd * (second - first) * 1e-9
        before = values[f"leak_{index}"]
    _, functions = pins(cell)
    levels, rises = dict(start), 0
    for _, pin, level in edges:
        old = {output: evaluate(function, levels) for output, function in functions.items()}
        levels[pin] = level
        rises += sum(evaluate(function, levels) > old[output] for output, function in functions.items())
    return energy - rises * LOAD_PF * 1e-12 * vdd * vdd


# OpenSTA on the characterised Liberty

def sta_energy(cell: str, library: Path, vcd: Path, folder: Path, polled) -> float:
    """Internal energy (J) that OpenSTA's report_power gives for the VCD on one instance."""
    inputs, functions = pins(cell)
    ports = inputs + tuple(functions)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(
        f"module top ({', '.join(ports)});\n  input {', '.join(inputs)};\n  output {', '.join(functions)};\n"
        f"  {cell} dut ({', '.join(f'.{port}({port})' for port in ports)});\nendmodule\n")

    # The VCD holds the instance's pins as well as the ports, because OpenSTA takes an output's
    # toggles from the VCD only on the driving pin. Without them it spreads the input toggles through
    # the function as if the inputs were independent, which gave AMA4's SUM 0.107 toggles per ns
    # against the VCD's 0.188. read_vcd also needs a clock, though no path is timed against it.
    (folder / "power.tcl").write_text(
        f"read_liberty {library}\nread_verilog top.v\nlink_design top\ncreate_clock -name vcd -period 10\n"
        f"set_input_transition {SKEW_POINT[0]:g} [all_inputs]\nset_load {LOAD_PF:g} [all_outputs]\n"
        f"read_vcd -scope top {vcd}\nreport_power -digits 6\nexit\n")
    done = polled(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], polls=60, cwd=folder)
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"sta exited with {done.returncode}; see {folder / 'sta.log'}"
    annotated = re.search(r"Annotated (\d+) pin activities", done.stdout)
    assert annotated and int(annotated[1]) == 2 * len(ports), f"sta annotated {annotated and annotated[1]} pins; " \
                                                          f"see {folder / 'sta.log'}"
    total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", done.stdout)
    assert total, f"sta printed no Total row; see {folder / 'sta.log'}"
    _, _, end = read_vcd(vcd, cell)
    return float(total[1]) * end


def characterised_kit(folder: Path, polled, say) -> tuple[Path, Path]:
    """fa_1's Liberty at tt from wamul char into the test's own folder, and its extracted netlist."""
    command = [PYTHON, "-m", "wamul.cli", "char", FA, "--corners", "tt", "--out", str(folder),
               "--runs", str(folder / "char"), "--workers", "2"]
    say(f"running {' '.join(command[1:])}")
    done = polled(command, polls=900, cwd=ROOT)
    assert done.returncode == 0, f"wamul char {FA} failed: {done.stderr[-2000:]}"
    return folder / "liberty" / "tt" / f"{FA}.lib", ROOT / "build" / "extracted" / f"{FA}.spice"


@pytest.mark.parametrize("cell, vcd", [("mfa_1", "exact_adder.vcd"), ("ama4_1", "ama4.vcd"), ("ama1_1", "ama1_silent.vcd"),
                                       (FA, "exact_adder.vcd")])
def test_opensta_energy_matches_ngspice(say, polled, tmp_path, cell, vcd):
    if cell == FA:
        library, netlist = characterised_kit(tmp_path / "kit", polled, say)
    else:
        library = ROOT / "build" / "liberty" / "tt" / f"{cell}.lib"
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    for path in (library, netlist):
        assert path.is_file(), f"no {path}; run make char first"
    path = POWER / vcd
    _, edges, _ = read_vcd(path, cell)

    sta = sta_energy(cell, library, path, tmp_path / "sta", polled)
    spice = spice_energy(cell, netlist, path, tmp_path / "ngspice", polled)
    share = (sta - spice) / spice
    say(f"{cell}, {len(edges)} edges of {vcd} at 50 ps and 6 fF: OpenSTA internal {sta * 1e15:.2f} fJ from "
        f"{library.name}, ngspice {spice * 1e15:.2f} fJ on {netlist.name}, {share * 100:+.1f} %")
    assert abs(share) <= BAR
