# VCD toggle count

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
HEADER_SKIPPED = ("$date", "$version", "$comment")
BODY_KEYWORDS = ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end")
SCALAR = re.compile(r"([01xzXZ])(\S+)")
VECTOR = re.compile(r"[bB]([01xzXZ]+) (\S+)")
RANGE = re.compile(r"\[(\d+):(\d+)\]")


class VcdError(ValueError):
    pass


@dataclass(frozen=True)
class Toggles:
    """Toggle counts of the nets of one scope over the window (start, end], times in ns.

    settled counts, for each net, the period edges at which its value differs from the one at
    the edge before, which is what a zero-delay simulation of the same inputs would toggle."""
    scope: str
    start: float
    end: float
    period: float | None
    counts: dict[str, int]
    settled: dict[str, int] | None

    @property
    def operations(self) -> int:
        if self.period is None:
            raise VcdError("the toggles were counted without a period, so they have no operations")
        return round((self.end - self.start) / self.period)

    def per_operation(self, nets) -> float:
        nets = list(nets)
        unknown = [net for net in nets if net not in self.counts]
        if unknown:
            raise VcdError(f"no net {unknown[0]} in scope {self.scope}")
        return sum(self.counts[net] for net in nets) / self.operations

    def settled_per_operation(self, nets) -> float:
        nets = list(nets)
        unknown = [net for net in nets if net not in self.counts]
        if unknown:
            raise VcdError(f"no net {unknown[0]} in scope {self.scope}")
        return sum(self.settled[net] for net in nets) / self.operations


class _Bit:
    __slots__ = ("name", "value", "toggles", "edge_value", "period", "settled")

    def __init__(self, name):
        self.name = name
        self.value = None
        self.toggles = 0
        self.edge_value = None
        self.period = 0
        self.settled = 0


def ticks(value_ns: float, unit_s: float, path: Path, what: str) -> int:
    count = value_ns * 1e-9 / unit_s
    if abs(count - round(count)) > 1e-6:
        raise VcdError(f"{path}: the {what} {value_ns} ns is no whole number of time units of {unit_s:g} s")
    return round(count)


def timescale(path: Path, words: list[str], number: int) -> float:
    match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(words))
    if not match:
        raise VcdError(f"{path}:{number}: unreadable timescale '{' '.join(words)}'")
    return int(match[1]) * UNITS[match[2]]


def read_header(path: Path, lines, scope: str):
    """Read up to $enddefinitions and return the time unit and, for every identifier of a net
    declared in scope or below it, the bits of every net it carries, from the most significant
    one. A net below the scope is named by its path from the scope, as inst/pin."""
    wanted = scope.split(".")
    stack, unit, nets, scopes = [], None, {}, set()
    statement, start = [], 0
    for number, line in lines:
        words = line.split()
        if not statement and not words:
            continue
        if not statement:
            start = number
        statement += words
        if statement[-1] != "$end":
            continue
        keyword, body = statement[0], statement[1:-1]
        statement = []
        if keyword in HEADER_SKIPPED:
            continue
        if keyword == "$timescale":
            unit = timescale(path, body, start)
        elif keyword == "$scope" and len(body) == 2:
            stack.append(body[1])
            scopes.add(".".join(stack))
        elif keyword == "$upscope" and not body:
            if not stack:
                raise VcdError(f"{path}:{start}: $upscope outside every scope")
            stack.pop()
        elif keyword == "$var" and len(body) in (4, 5):
            _, width, identifier, name = body[:4]
            if not width.isdigit() or int(width) < 1:
                raise VcdError(f"{path}:{start}: unreadable width in '{' '.join(body)}'")
            if stack[:len(wanted)] != wanted:
                nets.setdefault(identifier, None)
                continue
            name = "/".join([*stack[len(wanted):], name])
            width = int(width)
            if len(body) == 5:
                bounds = RANGE.fullmatch(body[4])
                if not bounds or abs(int(bounds[1]) - int(bounds[2])) + 1 != width:
                    raise VcdError(f"{path}:{start}: unreadable range in '{' '.join(body)}'")
                high, low = int(bounds[1]), int(bounds[2])
                step = -1 if high >= low else 1
                names = [f"{name}[{bit}]" for bit in range(high, low + step, step)]
            elif width == 1:
                names = [name]
            else:
                raise VcdError(f"{path}:{start}: {width}-bit net {name} has no range")
            # an identifier shared by two nets carries the values of both
            groups = nets.get(identifier) or []
            if groups and len(groups[0]) != width:
                raise VcdError(f"{path}:{start}: identifier {identifier} is declared with two widths")
            nets[identifier] = groups + [[_Bit(bit) for bit in names]]
        elif keyword == "$enddefinitions" and not body:
            if unit is None:
                raise VcdError(f"{path}: no $timescale before $enddefinitions")
            if scope not in scopes:
                raise VcdError(f"{path}: no scope {scope} (scopes: {', '.join(sorted(scopes)) or 'none'})")
            return unit, nets
        else:
            raise VcdError(f"{path}:{start}: garbled header statement '{' '.join([keyword, *body])[:80]}'")
    raise VcdError(f"{path}: truncated header, no $enddefinitions")


def count_toggles(path: Path, scope: str, start: float, end: float, period: float | None = None) -> Toggles:
    """Count the 0/1 toggles of every net declared in scope (dotted, as tb.block) or below it over
    the window (start, end] in ns, refusing a garbled or truncated file and an X or Z in the window."""
    path = Path(path)
    try:
        handle = open(path, "r")
    except FileNotFoundError:
        raise VcdError(f"{path}: no VCD file") from None
    except OSError as error:
        raise VcdError(f"{path}: cannot read: {error}") from None
    if not end > start:
        raise VcdError(f"the window ({start}, {end}] ns is empty")

    with handle:
        numbered = enumerate(handle, 1)
        try:
            unit, declared = read_header(path, ((number, line) for number, line in numbered), scope)
            first, last = ticks(start, unit, path, "window start"), ticks(end, unit, path, "window end")
            step = ticks(period, unit, path, "period") if period is not None else None
            if step is not None and (step < 1 or (last - first) % step):
                raise VcdError(f"{path}: the window ({start}, {end}] ns is no whole number of {period} ns periods")
            nets = {identifier: groups for identifier, groups in declared.items() if groups is not None}
            if not nets:
                raise VcdError(f"{path}: scope {scope} declares no net")

            time, number, line, comment = None, 0, "\n", False
            for number, line in numbered:
                text = line.strip()
                if comment:
                    comment = not text.endswith("$end")
                    continue
                if not text or text in BODY_KEYWORDS:
                    continue
                if text.startswith("$comment"):
                    comment = not text.endswith("$end")
                    continue

                # time stamp
                if text[0] == "#":
                    if not text[1:].isdigit():
                        raise VcdError(f"{path}:{number}: garbled time '{text}'")
                    now = int(text[1:])
                    if time is not None and now <= time:
                        raise VcdError(f"{path}:{number}: time {now} does not follow {time}")
                    time = now
                    continue
                if time is None:
                    raise VcdError(f"{path}:{number}: value change before the first time")

                # value change
                if text[0] in "bB":
                    match = VECTOR.fullmatch(text)
                else:
                    match = SCALAR.fullmatch(text)
                if not match:
                    raise VcdError(f"{path}:{number}: garbled line '{text[:80]}'")
                value, identifier = match[1].lower(), match[2]
                if identifier not in declared:
                    raise VcdError(f"{path}:{number}: unknown identifier {identifier}")
                groups = nets.get(identifier)
                if groups is None:
                    continue
                levels = expand(value, groups[0], path, number)
                inside = first < time <= last
                edge = (time - first + step - 1) // step if step is not None and time > first else 0
                for bit, level in ((bit, level) for bits in groups for bit, level in zip(bits, levels)):
                    if level == bit.value:
                        continue
                    if inside and level not in "01":
                        raise VcdError(f"{path}:{number}: {bit.name} is {level} at {time} in the window")
                    if time <= first:
                        bit.value = bit.edge_value = level
                        continue
                    if time > last:
                        if bit.value in ("0", "1"):
                            bit.value = level
                        continue
                    if bit.value is None:
                        raise VcdError(f"{path}:{number}: {bit.name} has no value at the window start")
                    bit.toggles += 1
                    if step is not None and edge > bit.period:
                        bit.settled += bit.value != bit.edge_value
                        bit.edge_value = bit.value
                    bit.period = edge
                    bit.value = level
        except UnicodeDecodeError:
            raise VcdError(f"{path}: not a text file") from None

    # check that the file reaches the end of the window
    if not line.endswith("\n"):
        raise VcdError(f"{path}:{number}: truncated file, the last line has no end")
    if time is None or time < last:
        raise VcdError(f"{path}: truncated file, it ends at {time} and the window at {last} "
                       f"(units of {unit:g} s)")

    counts, settled = {}, {} if step is not None else None
    for groups in nets.values():
        for bit in (bit for bits in groups for bit in bits):
            if bit.value not in ("0", "1"):
                raise VcdError(f"{path}: {bit.name} has no 0 or 1 value in the window")
            counts[bit.name] = bit.toggles
            if settled is not None:
                settled[bit.name] = bit.settled + (bit.value != bit.edge_value)
    return Toggles(scope, start, end, period, counts, settled)


def expand(value: str, bits, path: Path, number: int) -> str:
    """The levels of a value change, one per bit from the most significant, with a short vector
    extended as the VCD format says (0 for 0 or 1, x or z for those)."""
    if len(bits) == 1:
        if len(value) != 1:
            raise VcdError(f"{path}:{number}: {len(value)} bits for the 1-bit net {bits[0].name}")
        return value
    if len(value) > len(bits):
        raise VcdError(f"{path}:{number}: {len(value)} bits for the {len(bits)}-bit net {bits[0].name}")
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (len(bits) - len(value)) + value


# Latest edges of port bits

LEVELS = "01xzXZ"


@dataclass(frozen=True)
class Edges:
    """The latest rise and the latest fall of one bit after the start of its period, in ns, with
    the start of the period (ns) in which each was seen."""
    bit: str
    rise: float
    fall: float
    rise_period: float
    fall_period: float


class _Edge:
    __slots__ = ("name", "value", "rise", "fall", "rise_at", "fall_at")

    def __init__(self, name):
        self.name = name
        self.value = None
        self.rise = self.fall = -1
        self.rise_at = self.fall_at = 0


def watch(path: Path, scope: str, declared, bits) -> dict[str, list[tuple[int, _Edge]]]:
    """The identifiers that carry the bits asked for, each with the position and the record of
    every such bit it carries."""
    wanted = set(bits)
    if not wanted:
        raise VcdError("no bit to read")
    found, records = {}, {}
    for identifier, groups in declared.items():
        for names in groups or ():
            for position, bit in enumerate(names):
                if bit.name in wanted:
                    record = records.setdefault(bit.name, _Edge(bit.name))
                    found.setdefault(identifier, []).append((position, record))
    missing = [bit for bit in bits if bit not in records]
    if missing:
        raise VcdError(f"{path}: no net {missing[0]} in scope {scope}")
    return found


def latest_edges(path: Path, scope: str, bits, start: float, end: float, period: float) -> dict[str, Edges]:
    """For every bit asked for (as p[0], a net of scope or below it), the latest rise and the
    latest fall after the start of their periods over the window (start, end] in ns. Periods start
    at whole multiples of period from time zero, and the first of equal edges is kept. A bit that
    never rises or never falls in the window is refused, as are a garbled or truncated file and an
    X or Z in the window."""
    path, bits = Path(path), list(bits)
    try:
        handle = open(path, "r")
    except FileNotFoundError:
        raise VcdError(f"{path}: no VCD file") from None
    except OSError as error:
        raise VcdError(f"{path}: cannot read: {error}") from None
    if not end > start:
        raise VcdError(f"the window ({start}, {end}] ns is empty")

    with handle:
        numbered = enumerate(handle, 1)
        try:
            unit, declared = read_header(path, numbered, scope)
            first, last = ticks(start, unit, path, "window start"), ticks(end, unit, path, "window end")
            step = ticks(period, unit, path, "period")
            if step < 1:
                raise VcdError(f"{path}: the period {period} ns is shorter than the time unit")
            watched = watch(path, scope, declared, bits)

            # read the body once, decoding the watched identifiers only
            time, number, line, comment = None, 0, "\n", False
            for number, line in numbered:
                text = line.rstrip()
                if comment:
                    comment = not text.endswith("$end")
                    continue
                if not text:
                    continue
                head = text[0]
                if head in LEVELS:
                    value, identifier = head, text[1:]
                elif head == "#":
                    if not text[1:].isdigit():
                        raise VcdError(f"{path}:{number}: garbled time '{text}'")
                    now = int(text[1:])
                    if time is not None and now <= time:
                        raise VcdError(f"{path}:{number}: time {now} does not follow {time}")
                    time = now
                    continue
                elif head in "bB":
                    match = VECTOR.fullmatch(text)
                    if not match:
                        raise VcdError(f"{path}:{number}: garbled line '{text[:80]}'")
                    value, identifier = match[1], match[2]
                elif text in BODY_KEYWORDS:
                    continue
                elif text.startswith("$comment"):
                    comment = not text.endswith("$end")
                    continue
                else:
                    raise VcdError(f"{path}:{number}: garbled line '{text[:80]}'")

                # value change
                if time is None:
                    raise VcdError(f"{path}:{number}: value change before the first time")
                records = watched.get(identifier)
                if records is None:
                    if identifier not in declared:
                        raise VcdError(f"{path}:{number}: garbled line or unknown identifier in '{text[:80]}'")
                    continue
                groups = declared[identifier]
                levels = expand(value.lower(), groups[0], path, number)
                inside = first < time <= last
                delay = time % step
                for position, record in records:
                    level = levels[position]
                    if level == record.value:
                        continue
                    if inside:
                        if level not in "01":
                            raise VcdError(f"{path}:{number}: {record.name} is {level} at {time} in the window")
                        if record.value is None or record.value not in "01":
                            raise VcdError(f"{path}:{number}: {record.name} has no 0 or 1 value at the window start")
                        if level == "1" and delay > record.rise:
                            record.rise, record.rise_at = delay, time - delay
                        elif level == "0" and delay > record.fall:
                            record.fall, record.fall_at = delay, time - delay
                    record.value = level
        except UnicodeDecodeError:
            raise VcdError(f"{path}: not a text file") from None

    # check that the file reaches the end of the window
    if not line.endswith("\n"):
        raise VcdError(f"{path}:{number}: truncated file, the last line has no end")
    if time is None or time < last:
        raise VcdError(f"{path}: truncated file, it ends at {time} and the window at {last} "
                       f"(units of {unit:g} s)")

    # convert to ns in the order asked for
    records = {record.name: record for entries in watched.values() for _, record in entries}
    found = {}
    for bit in bits:
        record = records[bit]
        for edge, delay in (("rises", record.rise), ("falls", record.fall)):
            if delay < 0:
                raise VcdError(f"{path}: {bit} never {edge} in the window ({start}, {end}] ns")
        times = (record.rise, record.fall, record.rise_at, record.fall_at)
        found[bit] = Edges(bit, *(round(value * unit * 1e9, 9) for value in times))
    return found


# Simulated edges against sta

# Limits in percent of sta's arrival of the same edge. Icarus rounds every SDF delay to 1 ps, so
# a short path may end a little late. When both tied inputs of an operand inverter (nand2_1) switch
# together, Icarus takes the smaller arc as IEEE 1364 asks and sta the larger, so the fall at p[0]
# ends about 7 % early at tt.
LATE_LIMIT = 2.0
EARLY_LIMIT = 10.0


class ArrivalError(ValueError):
    pass


@dataclass(frozen=True)
class ArrivalCheck:
    """One edge of one bit: the latest simulated edge and sta's latest arrival, in ns."""
    bit: str
    edge: str
    simulated: float
    sta: float
    period: float

    @property
    def difference(self) -> float:
        """Simulated minus sta as a share of sta's arrival, in percent."""
        return 100 * (self.simulated - self.sta) / self.sta


def check_arrival(edges: Edges, rise: float, fall: float) -> tuple[ArrivalCheck, ArrivalCheck]:
    """Hold the latest simulated rise and fall of a bit to sta's latest rise and fall arrivals
    (ns) of the same bit, and return both figures."""
    checks = (ArrivalCheck(edges.bit, "rise", edges.rise, rise, edges.rise_period),
              ArrivalCheck(edges.bit, "fall", edges.fall, fall, edges.fall_period))
    for check in checks:
        if not check.sta > 0 or not check.simulated >= 0:
            raise ArrivalError(f"{check.bit} {check.edge}: simulated {check.simulated} ns and sta {check.sta} ns; "
                               "the check needs an sta arrival above zero and a simulated edge at or after the "
                               "period start")

    # refuse an edge past either limit
    misses = []
    for check in checks:
        if check.difference > LATE_LIMIT:
            misses.append(f"{check.edge} {check.simulated:.4f} ns is {check.difference:+.2f} % past sta's "
                          f"{check.sta:.4f} ns, later than its max arrival by more than {LATE_LIMIT} %")
        elif check.difference < -EARLY_LIMIT:
            misses.append(f"{check.edge} {check.simulated:.4f} ns is {check.difference:+.2f} % short of sta's "
                          f"{check.sta:.4f} ns, more than {EARLY_LIMIT} % early")
    if misses:
        raise ArrivalError(f"{edges.bit}: simulated {'; '.join(misses)}")
    return checks
