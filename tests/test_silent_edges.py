# Silent input edges

import itertools
import re
from pathlib import Path

import pytest

from test_energy_booking import BAR, POWER, read_vcd, spice_energy, sta_energy
from wamul.char import characterise as char
from wamul.char import liberty
from wamul.char.characterise import CORNERS, SLEWS, CharacterisationError, evaluate, pins, state_label
from wamul.char.ngspice import SpiceError
from wamul.views import liberty_reader

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "liberty" / "tt"
VCD = POWER / "ama1_silent.vcd"


def silent_of(cell, pin):
    return next(found for found in char.silent_pins(cell) if found.pin == pin)


def quiet_states(cell, pin):
    """Side states, by label, in which no output of the cell follows the pin."""
    inputs, functions = pins(cell)
    others = [name for name in inputs if name != pin]
    quiet = set()
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if all(evaluate(function, state | {pin: 0}) == evaluate(function, state | {pin: 1})
               for function in functions.values()):
            quiet.add("s" + "".join(map(str, levels)))
    return quiet


def states_of_when(cell, pin, expression):
    """Side states, by label, in which a when expression holds."""
    inputs, _ = pins(cell)
    others = [name for name in inputs if name != pin]
    return {"s" + "".join(map(str, levels)) for levels in itertools.product((0, 1), repeat=len(others))
            if evaluate(expression, dict(zip(others, levels)))}


def result_of(silent, energies):
    """A silent result with flat tables, one pair of rise and fall energies (fJ) per side state."""
    return char.SilentResult(silent, SLEWS, {state: {"rise": [rise * 1e-15] * len(SLEWS),
                                                     "fall": [fall * 1e-15] * len(SLEWS)}
                                             for state, (rise, fall) in zip(silent.states, energies)})


# Side states and when

@pytest.mark.parametrize("cell, pin, labels, expression", [
    ("nand2_1", "A", ["s0"], "!B"),
    ("nand2_1", "B", ["s0"], "!A"),
    ("ama1_1", "A", ["s00", "s10"], "(!B&!CIN)|(B&!CIN)"),
    ("ama1_1", "CIN", ["s01"], "!A&B"),
])
def test_when_names_exactly_the_silent_states(say, cell, pin, labels, expression):
    silent = silent_of(cell, pin)
    found = [state_label(state) for state in silent.states]
    written = liberty.silent_when(result_of(silent, [(1.0, 2.0)] * len(silent.states)))
    say(f"{cell} {pin}: silent in {', '.join(found)}, when \"{written}\"")
    assert found == labels
    assert set(found) == quiet_states(cell, pin)
    assert written == expression
    assert states_of_when(cell, pin, written) == set(labels)


@pytest.mark.parametrize("cell, pin", [("mfa_1", "A"), ("mfa_1", "B"), ("mfa_1", "CIN"), ("ama1_1", "B")])
def test_pin_that_always_switches_an_output_has_no_silent_state(say, cell, pin):
    pins_found = [found.pin for found in char.silent_pins(cell)]
    say(f"{cell}: silent pins {pins_found or 'none'}, {pin} switches an output in every side state")
    assert pin not in pins_found
    assert not quiet_states(cell, pin)


# Mean over the side states

@pytest.mark.parametrize("order", ["s00 first", "s10 first"])
def test_group_holds_the_mean_over_its_states(say, order):
    silent = silent_of("ama1_1", "A")
    energies = {(("B", 0), ("CIN", 0)): (-5.0, 7.0), (("B", 1), ("CIN", 0)): (-2.0, 5.0)}
    states = tuple(energies) if order == "s00 first" else tuple(reversed(energies))
    ordered = char.Silent(silent.cell, silent.pin, states, silent.outputs)
    result = result_of(ordered, [energies[state] for state in states])
    rise = [value * 1e15 for value in liberty.silent_energy(result, "rise")]
    fall = [value * 1e15 for value in liberty.silent_energy(result, "fall")]
    say(f"ama1_1 A, {order}: rise {rise[0]:.2f} fJ, fall {fall[0]:.2f} fJ over {len(SLEWS)} slews")
    assert rise == pytest.approx([-3.5] * len(SLEWS))
    assert fall == pytest.approx([6.0] * len(SLEWS))


def test_state_without_energy_fails(say):
    silent = silent_of("ama1_1", "A")
    result = result_of(silent, [(-5.0, 7.0), (-2.0, 5.0)])
    del result.energy[silent.states[1]]
    with pytest.raises(liberty.LibertyError, match="side state B&!CIN") as caught:
        liberty.silent_energy(result, "rise")
    say(f"refused: {caught.value}")
    result = result_of(silent, [(-5.0, 7.0), (-2.0, 5.0)])
    result.energy[silent.states[0]]["fall"].pop()
    with pytest.raises(liberty.LibertyError, match="6 values, not 7") as caught:
        liberty.silent_energy(result, "fall")
    say(f"refused: {caught.value}")


def test_input_pin_group_is_written_in_the_cell(say):
    silent = silent_of("nand2_1", "A")
    lines = liberty.input_power(result_of(silent, [(-2.9, 3.6)]), "      ")
    text = "\n".join(lines)
    say(text)
    assert 'when : "!B";' in text
    assert text.count(f"({liberty.INPUT_POWER_TEMPLATE})") == 2
    assert "related_pin" not in text
    assert re.search(r'values \("-0\.0029(, -0\.0029){6}"\);', text)


# Measures

def silent_log(silent, corner, drop=None, replace=None):
    """A log of plausible measures for every copy of a silent deck, one edge per copy."""
    deck = char.silent_deck(silent, corner, ROOT / "tests" / "cases" / "nand2_1_extracted.spice")
    edges = dict(re.findall(r"(?m)^\* copy (\d+): .*, (rise|fall)$", deck))
    lines = ["  Measurements for Transient Analysis", ""]
    for name in re.findall(r"(?m)^\.meas tran (\w+)", deck):
        if name == drop:
            continue
        if name.endswith("_high"):
            value = f"{corner.vdd:e}"
        elif name.endswith("_low"):
            value = "0.000000e+00"
        elif name.endswith("_supply"):
            value = "1.6e-15" if edges[name.split("_")[0][1:]] == "rise" else "-2.0e-15"
        else:
            value = "-1.8e-12"
        lines.append(f"{name.lower():<20}=  {replace.get(name, value) if replace else value}")
    return "\n".join(lines + ["", "Total analysis time (seconds) = 0.01"]) + "\n"


def test_silent_deck_starts_each_edge_from_its_own_level(say):
    silent = silent_of("nand2_1", "A")
    vdd = CORNERS["tt"].vdd
    deck = char.silent_deck(silent, CORNERS["tt"], ROOT / "tests" / "cases" / "nand2_1_extracted.spice")
    copies = re.findall(r"(?m)^\* copy (\d+): side (\w+), slew (\S+) ns, (rise|fall)$", deck)
    sources = dict(re.findall(r"(?m)^vin(\d+) in\d+ 0 pwl\((.*)\)$", deck))
    say(f"nand2_1 A: {len(copies)} copies, {len(sources)} input sources")
    assert len(copies) == len(silent.states) * len(SLEWS) * 2
    for index, _, _, edge in copies:
        levels = [float(word) for word in sources[index].split()[1::2]]
        assert levels == ([0, 0, vdd] if edge == "rise" else [vdd, vdd, 0])
    assert len(re.findall(r"(?m)^\.meas tran q\d+_supply ", deck)) == len(copies)


def test_silent_measures_are_read(say):
    silent = silent_of("nand2_1", "A")
    found = char.read_silent(silent_log(silent, CORNERS["tt"]), silent, CORNERS["tt"])
    rise, fall = found[silent.states[0]]["rise"], found[silent.states[0]]["fall"]
    say(f"nand2_1 A from the made-up log: rise {rise[0] * 1e15:.3f} fJ, fall {fall[0] * 1e15:.3f} fJ")
    assert len(rise) == len(fall) == len(SLEWS)
    assert rise[0] == pytest.approx(-1.6e-15 * 1.8, rel=1e-3)
    assert fall[0] == pytest.approx(2.0e-15 * 1.8, rel=1e-3)


@pytest.mark.parametrize("drop, replace, error, message", [
    ("q3_supply", None, CharacterisationError, "q3_supply found nothing"),
    ("q6_start_leak", None, CharacterisationError, "q6_start_leak found nothing"),
    (None, {"q2_Y_high": "1.2"}, CharacterisationError, "not at its rail"),
    (None, {"q4_supply": "1.6x-15"}, SpiceError, "unreadable value"),
    (None, {"q5_supply": "failed"}, CharacterisationError, "q5_supply found nothing"),
], ids=["supply missing", "leakage missing", "output off its rail", "garbled value", "measure failed"])
def test_missing_or_garbled_silent_measure_fails(say, drop, replace, error, message):
    silent = silent_of("nand2_1", "A")
    log = silent_log(silent, CORNERS["tt"], drop, replace)
    with pytest.raises(error, match=message) as caught:
        char.read_silent(log, silent, CORNERS["tt"])
    say(f"refused: {caught.value}")


# The characterised library

@pytest.mark.parametrize("cell", ["nand2_1", "aoi21_1", "mfa_1", "ama1_1", "ama4_1"])
def test_characterised_groups_match_the_silent_states(say, cell):
    path = BUILT / f"{cell}.lib"
    assert path.is_file(), f"no {path}; run make char first"
    group = liberty_reader.find_cell(liberty_reader.read_liberty(path), cell)
    inputs, _ = pins(cell)
    for pin in group.subgroups("pin"):
        if pin.name not in inputs:
            continue
        powers = pin.subgroups("internal_power")
        quiet = quiet_states(cell, pin.name)
        if not quiet:
            assert not powers, f"{path}: {pin.name} switches an output in every state and has an input group"
            say(f"{cell} {pin.name}: no silent state, no input group")
            continue
        assert len(powers) == 1, f"{path}: {pin.name} has {len(powers)} input groups"
        expression = powers[0].attributes["when"]
        assert states_of_when(cell, pin.name, expression) == quiet
        tables = {kind: powers[0].subgroups(kind) for kind in ("rise_power", "fall_power")}
        assert all(len(found) == 1 for found in tables.values())
        values = {kind: liberty_reader.numbers(found[0], "values")[0] for kind, found in tables.items()}
        assert all(len(row) == len(SLEWS) for row in values.values())
        say(f"{cell} {pin.name}: when \"{expression}\", rise {values['rise_power'][2]:.5f} pJ, "
            f"fall {values['fall_power'][2]:.5f} pJ at 50 ps")


def test_opensta_books_input_groups_only_in_their_states(say, polled, tmp_path):
    library = BUILT / "ama1_1.lib"
    assert library.is_file(), f"no {library}; run make char first"
    sta_energy("ama1_1", library, VCD, tmp_path, polled)
    script = (tmp_path / "power.tcl").read_text().replace("report_power", "sta::set_debug power 2\nreport_power")
    (tmp_path / "power.tcl").write_text(script)
    done = polled(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], polls=60, cwd=tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    booked = re.findall(r"(?m)^power:\s+(\w+)\s+(\S+)\s+([\d.]+)\s+([\d.]+)\s+(\S+)\s+(\S+)", done.stdout)
    inputs = {pin: (float(density), float(duty)) for pin, _, density, duty, _, _ in booked}
    for line in re.findall(r"(?m)^power: internal input .*$", done.stdout):
        say(line)
    assert set(inputs) == {"A", "CIN"}, f"OpenSTA booked input groups of {sorted(inputs)}"

    # OpenSTA takes the when probability from the side pins' duty in the VCD
    start, edges, end = read_vcd(VCD, "ama1_1")
    high = {pin: 0.0 for pin in start}
    levels, time = dict(start), 0.0
    for at, pin, level in edges + [(end, None, None)]:
        for name, value in levels.items():
            high[name] += value * (at - time)
        if pin:
            levels[pin] = level
        time = at
    duty = {pin: value / end for pin, value in high.items()}
    expected = {"A": 1 - duty["CIN"], "CIN": (1 - duty["A"]) * duty["B"]}
    for pin, (density, probability) in inputs.items():
        toggles = sum(1 for _, name, _ in edges if name == pin)
        say(f"{pin}: {toggles} toggles, {density:.2f} per ns, when probability {probability:.2f} "
            f"against {expected[pin]:.2f} from the VCD duties")
        assert probability == pytest.approx(expected[pin], abs=0.01)
        assert density == pytest.approx(toggles / (end * 1e9), abs=0.01)


def test_silent_edges_bring_opensta_to_ngspice(say, polled, tmp_path):
    library = BUILT / "ama1_1.lib"
    netlist = ROOT / "build" / "extracted" / "ama1_1.spice"
    for path in (library, netlist):
        assert path.is_file(), f"no {path}; run make char first"
    text = library.read_text()
    stripped = tmp_path / "ama1_1_without.lib"
    stripped.write_text(re.sub(r"(?ms)^      internal_power \(\) \{\n        when .*?^      \}\n", "", text))
    assert stripped.read_text().count("when :") == text.count("when :") - 2

    spice = spice_energy("ama1_1", netlist, VCD, tmp_path / "ngspice", polled)
    shares = {}
    for name, path in (("with", library), ("without", stripped)):
        sta = sta_energy("ama1_1", path, VCD, tmp_path / f"sta_{name}", polled)
        shares[name] = (sta - spice) / spice
        say(f"ama1_1 {VCD.name}, {name} the input groups: OpenSTA {sta * 1e15:.2f} fJ, ngspice "
            f"{spice * 1e15:.2f} fJ, {shares[name] * 100:+.1f} %")
    assert abs(shares["with"]) <= BAR
    assert abs(shares["with"]) < abs(shares["without"])
