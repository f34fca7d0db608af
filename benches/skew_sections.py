# Skew bench sections

# Usage: python benches/skew_sections.py CELL ... prints one section per cell. Every cell section
# of benches/skew.sp was written by it, and tests/test_skew_bench.py holds them to it.

import sys

from wamul.char.sizing import CELLS, HISTORIES, timing_arcs

# Each arc and side state runs twice, once for each of the sizing study's histories. In the first
# instance the switching input rises from the settled state and falls after a short hold, in the
# second it falls from the settled state and rises after the same hold. The hold is the pulse's
# 1.3 ns at its top or bottom.
PULSES = dict(zip(HISTORIES, (
    ("pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)", "rises from the settled state and falls after 1.3 ns"),
    ("pulse({vdd} 0 0.2n {ramp} {ramp} 1.3n 10n)", "falls from the settled state and rises after 1.3 ns"),
), strict=True))


def nested_max(names):
    text = names[0]
    for name in names[1:]:
        text = f"max({text},{name})"
    return text


def side_words(others, state):
    words = [f"{pin} = {level}" for pin, level in zip(others, state)]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def section(name):
    if name not in CELLS:
        raise SystemExit(f"skew_sections: unknown cell {name}; the sizing study knows {', '.join(CELLS)}")
    cell = CELLS[name]
    lines = []
    arcs = timing_arcs(cell)
    for arc in arcs:
        others = [pin for pin in cell.inputs if pin != arc.pin]
        for state in arc.states:
            stem = f"{name}_{arc.name}_s{state}"
            levels = dict(zip(others, state))
            for history, (pulse, words) in PULSES.items():
                instance = f"{stem}_{history}"
                lines.append(f"* {name}, arc {arc.label}, {side_words(others, state)}, {arc.pin} {words}")

                # one source per input, the switching one a ramp
                for pin in cell.inputs:
                    node = f"{instance}_{pin.lower()}"
                    if pin == arc.pin:
                        drive = pulse
                    else:
                        drive = "{vdd}" if levels[pin] == "1" else "0"
                    lines.append(f"v{node} {node} 0 {drive}")
                pins = " ".join(f"{instance}_{pin.lower()}" for pin in cell.inputs)
                outputs = " ".join(f"{instance}_{pin.lower()}" for pin in cell.outputs)
                lines.append(f"x{instance} {pins} 0 0 vpwr vpwr {outputs} {name}")
                for pin in cell.outputs:
                    lines.append(f"c{instance}_{pin.lower()} {instance}_{pin.lower()} 0 {{cload}}")

                # delays to each output edge
                source, target = f"v({instance}_{arc.pin.lower()})", f"v({instance}_{arc.output.lower()})"
                edges = [("tplh", "rise", "rise"), ("tphl", "fall", "fall")]
                if arc.sense == "negative":
                    edges = [("tphl", "rise", "fall"), ("tplh", "fall", "rise")]
                for edge, cause, effect in edges:
                    lines.append(f".meas tran {instance}_{edge} trig {source} val={{vdd/2}} {cause}=1 "
                                 f"targ {target} val={{vdd/2}} {effect}=1")
                lines.append("")

            # each edge at its slower history
            lines.append(f"* {name}, arc {arc.label}, {side_words(others, state)}, each edge at its slower history")
            for edge in ("tplh", "tphl"):
                slower = ",".join(f"{stem}_{history}_{edge}" for history in HISTORIES)
                lines.append(f".meas tran {stem}_{edge} param='max({slower})'")
            lines.append("")

    # each edge at its slowest side state, then the worst arc
    lines.append(f"* {name} arcs and worst skew")
    for arc in arcs:
        stem = f"{name}_{arc.name}"
        for edge in ("tplh", "tphl"):
            states = [f"{stem}_s{state}_{edge}" for state in arc.states]
            lines.append(f".meas tran {stem}_{edge} param='{nested_max(states)}'")
        lines.append(f".meas tran {stem}_skew_pct param='200*abs({stem}_tplh-{stem}_tphl)/({stem}_tplh+{stem}_tphl)'")
    worst = nested_max([f"{name}_{arc.name}_skew_pct" for arc in arcs])
    lines.append(f".meas tran {name}_worst_pct param='{worst}'")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for argument in sys.argv[1:]:
        print(section(argument))
