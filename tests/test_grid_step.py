# Grid runs against a 1 ps step

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wamul.char import characterise as char
from wamul.char import ngspice

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
LIMIT_SHARE = 0.01
LIMIT_PS = 1.0


def reference_deck(arc, state, plan, corner, netlist: Path) -> str:
    """A plain transient of one grid point with the plan's input edges and a largest step of 1 ps."""
    vdd = corner.vdd
    ramp = plan.slew / 0.6
    first, second = plan.edges
    nodes = char.instance_nodes(arc, dict(state), char.netlist_ports(netlist, arc.cell), 0)
    lines = [f"* {arc.cell} {corner.name} {arc.label} at {plan.slew:g} ns and {plan.load:g} pF, 1 ps step",
             *ngspice.model_section(corner.process), f".include {netlist}", f".temp {corner.temp:g}",
             f"vhigh high 0 {vdd:g}", f"vdd0 vdd0 0 {vdd:g}",
             f"vin0 in0 0 pwl(0 0 {first:g}n 0 {first + ramp:.6g}n {vdd:g} {second:.6g}n {vdd:g} {second + ramp:.6g}n 0)",
             f"x0 {' '.join(nodes[port] for port in char.netlist_ports(netlist, arc.cell))} {arc.cell}",
             f"cload0 out0 0 {plan.load:g}p"]
    for trigger, direction, start in zip(("rise", "fall"), char.directions(arc), plan.edges):
        after = f"td={start - 0.001:.6g}n"
        lines.append(f".meas tran {direction}_delay trig v(in0) val={vdd / 2:g} {trigger}=1 {after} "
                     f"targ v(out0) val={vdd / 2:g} {direction}=1 {after}")
        low, high = (0.2 * vdd, 0.8 * vdd) if direction == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines.append(f".meas tran {direction}_slew trig v(out0) val={low:g} {direction}=1 {after} "
                     f"targ v(out0) val={high:g} {direction}=1 {after}")
    lines += [f".tran 1p {plan.end:.6g}n 0 1p", ".end"]
    return "\n".join(lines) + "\n"


def test_grid_matches_a_fine_step_at_every_point(tmp_path, say):
    cell = "ama1_1"
    netlist = (ROOT / "build" / "extracted" / f"{cell}.spice").resolve()
    assert netlist.is_file(), f"no {netlist}; run make char first"
    corner = char.CORNERS["tt"]
    arc, = [arc for arc in char.arcs(cell) if (arc.pin, arc.output, arc.sense) == ("A", "SUM", "positive_unate")]
    state, = arc.states
    grid = char.grid_points(cell)

    # run the characteriser's probes and grid
    probe_points = char.probe_points(cell)
    probes = dict(zip(probe_points, char.simulate(arc, state, probe_points, corner, netlist, tmp_path / "probe")))
    found, again = char.simulate_grid(arc, state, grid, probes, corner, netlist, tmp_path / "grid")
    say(f"{cell} tt {arc.label}: grid of {len(grid)} points run, {again} run again in a shared transient")

    # run each point alone with a 1 ps step
    plans = [char.schedule(arc, slew, load, *char.guess(probes, slew, load)) for slew, load in grid]

    def reference(job):
        index, plan = job
        values, failed = ngspice.measures(ngspice.run(tmp_path / f"reference{index}",
                                                      reference_deck(arc, state, plan, corner, netlist)))
        assert not failed, f"point {index}: measures found nothing: {sorted(failed)}"
        return values

    with ThreadPoolExecutor(max_workers=char.workers()) as pool:
        references = list(pool.map(reference, enumerate(plans)))
    say(f"  {len(references)} reference points run on {char.workers()} processes")

    # hold every delay and slew to the fine step
    misses, worst = [], (0.0, "")
    for (slew, load), point, values in zip(grid, found, references):
        for direction in char.EDGES:
            for what, ours in (("delay", point.delay[direction]), ("slew", point.slew[direction])):
                fine = values[f"{direction}_{what}"]
                error = abs(ours - fine)
                where = (f"{direction} {what} at {slew:g} ns and {load:g} pF: grid {ours / PS:.2f} ps, "
                         f"1 ps step {fine / PS:.2f} ps")
                worst = max(worst, (error / fine, where))
                if error > max(LIMIT_SHARE * fine, LIMIT_PS * PS):
                    misses.append(where)
    say(f"  worst {100 * worst[0]:.2f} %: {worst[1]}")
    assert not misses, f"{len(misses)} of {4 * len(grid)} figures off by over 1 % and 1 ps: " + "; ".join(misses[:5])
