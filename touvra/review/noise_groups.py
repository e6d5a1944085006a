import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from touvra.waveform import MeasurementError, parse_number

# group name, subcircuits, device name prefixes (none: every device inside)
GROUPS = (
    ("pair and R_d", ("gm_in",), ("xm3", "xrd")),
    ("tails", ("gm_in",), ("xtail", "xcas", "xrt")),
    ("M1 and sinks", ("gm_in",), ("xm1", "xsink", "xrs")),
    ("load resistors R", ("gm_in",), ("xra", "xrb")),
    ("M_t", ("gm_in",), ("xmt",)),
    ("gm_out NMOS copies", ("gm_out",), ("xn", "xc")),
    ("gm_out PMOS mirrors", ("gm_out",), ("xp", "xr")),
    ("cm_reg", ("cm_reg",), None),
    ("bias and V_CM", ("bias",), None),
    ("tune DAC and level shifters", ("tune_dac", "level_shift"), None),
    ("output stage", ("out_buf", "opamp2"), None),
)
BENCH = "bench"
OTHER = "other"
ORDER = [name for name, _, _ in GROUPS] + [BENCH, OTHER]

PREFIX = "onoise_total_"
TOTAL = "onoise_total"
LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)$")

# words that mark a flicker generator in the PSP, r3_cmc and built-in device names
FLICKER_WORDS = ("flicker", "1/f", "1overf")

TOLERANCE_PCT = 2.0


@dataclass
class Generator:
    device: str
    name: str
    value: float

    @property
    def power(self):
        # a fully-on switch can print a negative figure, kept as negative power
        return math.copysign(self.value ** 2, self.value)

    @property
    def flicker(self):
        return any(word in self.name.lower() for word in FLICKER_WORDS)


@dataclass
class Listing:
    path: str
    total: float
    generators: list


def read_listing(path):
    """Read ngspice's `print all` of the integrated noise plot.

    Every generator is printed as onoise_total_DEVICE_GENERATOR and every device also
    once as onoise_total_DEVICE, so the device totals mark where a device's name ends.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    entries = []
    total = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text = match.groups()
        value = parse_number(text, f"{path}:{number}: {name}",
                             " (a fully-on switch can give negative noise power)")

        if name == TOTAL:
            if total is not None:
                raise MeasurementError(f"{path}:{number}: {TOTAL} given twice")
            total = value
        elif name.startswith(PREFIX):
            entries.append((number, name[len(PREFIX):], value))

    if total is None and not entries:
        raise MeasurementError(f"{path}: holds no output noise")
    if total is None:
        raise MeasurementError(f"{path}: has no {TOTAL}")
    if total <= 0:
        raise MeasurementError(f"{path}: {TOTAL} is {total:g}")
    if not entries:
        raise MeasurementError(f"{path}: has {TOTAL} but no generators")

    names = {name for _, name, _ in entries}
    owners = {}
    for name in names:
        parts = name.split("_")
        heads = ("_".join(parts[:cut]) for cut in range(len(parts) - 1, 0, -1))
        owners[name] = next((head for head in heads if head in names), None)
    devices = {owner for owner in owners.values() if owner is not None}

    generators = []
    for number, name, value in entries:
        if name in devices:
            continue
        owner = owners[name]
        if owner is None:
            raise MeasurementError(
                f"{path}:{number}: {PREFIX}{name} belongs to no device total in the listing")
        generators.append(Generator(owner, name[len(owner) + 1:], value))
    return Listing(str(path), total, generators)


@dataclass
class Hierarchy:
    """Instances of the deck's top level and of every project subcircuit."""

    top: dict = field(default_factory=dict)
    subcircuits: dict = field(default_factory=dict)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def _instance(line, path):
    tokens = line.split()
    names = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        names.append(token)
    if not names:
        raise MeasurementError(f"{path}: no subcircuit named in {line!r}")
    return tokens[0], names[-1]


def read_netlist(files, deck):
    """Map instances to subcircuits from the .subckt blocks of files and the deck's top level."""
    hierarchy = Hierarchy()
    for path in list(files) + [deck]:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        current = None
        control = False
        for line in _logical_lines(path.read_text(errors="replace")):
            word = line.split()[0]
            if word == ".control":
                control = True
            elif word == ".endc":
                control = False
            elif control:
                continue
            elif word == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: nested .subckt in {current}")
                current = line.split()[1]
                if current in hierarchy.subcircuits:
                    raise MeasurementError(f"{path}: subcircuit {current} defined twice")
                hierarchy.subcircuits[current] = {}
            elif word == ".ends":
                current = None
            elif word.startswith("x"):
                instance, subcircuit = _instance(line, path)
                if current is not None:
                    hierarchy.subcircuits[current][instance] = subcircuit
                elif path == Path(deck):
                    hierarchy.top[instance] = subcircuit
    return hierarchy


@dataclass
class Location:
    # (instance, subcircuit) from the top down, and the device's own name in the innermost one
    chain: list
    device: str

    def name_in(self, subcircuit):
        """The instance or device name one level below the innermost copy of subcircuit."""
        owners = [owner for _, owner in self.chain]
        if subcircuit not in owners:
            return None
        level = len(owners) - 1 - owners[::-1].index(subcircuit)
        if level + 1 < len(self.chain):
            return self.chain[level + 1][0]
        return self.device

    @property
    def label(self):
        return f"{self.chain[-1][1]}/{self.device}" if self.chain else self.device


def locate(device, hierarchy):
    """Find the project subcircuits that hold one flattened ngspice device name.

    ngspice names a device inside subcircuits TYPE.X1.X2...NAME, a top-level one just NAME.
    """
    parts = device.split(".")
    if len(parts) > 1:
        if len(parts[0]) != 1:
            raise MeasurementError(f"{device}: not a flattened ngspice device name")
        parts = parts[1:]

    chain = []
    scope = hierarchy.top
    for index, part in enumerate(parts):
        subcircuit = scope.get(part)
        if subcircuit in hierarchy.subcircuits:
            chain.append((part, subcircuit))
            scope = hierarchy.subcircuits[subcircuit]
            continue
        if subcircuit is None and index < len(parts) - 1:
            where = chain[-1][1] if chain else "the deck's top level"
            raise MeasurementError(f"{device}: no instance {part} in {where}")
        return Location(chain, part)
    raise MeasurementError(f"{device}: names a subcircuit instance, not a device")


def group_of(location):
    if not location.chain:
        return BENCH
    owners = {owner for _, owner in location.chain}
    for name, subcircuits, prefixes in GROUPS:
        for subcircuit in subcircuits:
            if subcircuit not in owners:
                continue
            if prefixes is None:
                return name
            # a device inside a cell of its own is matched by the cell's instance name as well
            names = (location.device, location.name_in(subcircuit))
            if any(device.startswith(prefixes) for device in names):
                return name
    return OTHER


@dataclass
class Breakdown:
    path: str
    total: float
    power: dict
    flicker: dict
    others: dict
    negative: list

    @property
    def sum(self):
        return math.sqrt(max(sum(self.power.values()), 0.0))

    @property
    def error_pct(self):
        return 100 * (self.sum - self.total) / self.total


def breakdown(listing, hierarchy):
    power = dict.fromkeys(ORDER, 0.0)
    flicker = dict.fromkeys(ORDER, 0.0)
    others = {}
    negative = []
    places = {}
    for generator in listing.generators:
        if generator.device not in places:
            location = locate(generator.device, hierarchy)
            places[generator.device] = (group_of(location), location.label)
        group, label = places[generator.device]
        power[group] += generator.power
        if generator.flicker:
            flicker[group] += generator.power
        if group == OTHER:
            others[label] = others.get(label, 0.0) + generator.power
        if generator.value < 0:
            negative.append(f"{generator.device} {generator.name}")
    return Breakdown(listing.path, listing.total, power, flicker, others, negative)


def _uv(power):
    return math.copysign(math.sqrt(abs(power)), power) * 1e6


def format_table(result):
    whole = sum(result.power.values())
    lines = [result.path, f"{'group':<30}{'uV rms':>10}{'share %':>10}{'flicker %':>11}"]
    for name in ORDER:
        power = result.power[name]
        if name == OTHER and not result.others:
            continue
        share = 100 * power / whole if whole else 0.0
        flicker = 100 * result.flicker[name] / power if power else 0.0
        lines.append(f"{name:<30}{_uv(power):>10.1f}{share:>10.1f}{flicker:>11.1f}")
    lines.append(f"{'sum of groups':<30}{result.sum * 1e6:>10.1f}")
    lines.append(f"{'onoise_total':<30}{result.total * 1e6:>10.1f}")
    lines.append(f"difference {result.error_pct:+.2f} %")
    if result.others:
        items = sorted(result.others.items(), key=lambda item: -item[1])
        lines += _wrap("other, uV rms:", [f"{label} {_uv(power):.3g}" for label, power in items])
    if result.negative:
        lines += _wrap("negative generators:", result.negative)
    return "\n".join(lines)


def _wrap(head, items, width=100):
    lines = [head]
    for index, item in enumerate(items):
        piece = item + ("," if index < len(items) - 1 else "")
        if len(lines[-1]) + 1 + len(piece) > width:
            lines.append("  " + piece)
        else:
            lines[-1] += " " + piece
    return lines


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m touvra.review.noise_groups",
        description="output noise of an ngspice noise listing summed by device group")
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="`print all` of the integrated noise plot, one per tune code")
    parser.add_argument("--netlist", default="netlist",
                        help="folder of the macro's *.spice files (default: netlist)")
    parser.add_argument("--deck", default="tb/review/noise_groups.sp",
                        help="deck that instantiates the macro (default: tb/review/noise_groups.sp)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PCT,
                        help="largest difference between the sum and onoise_total in %% (default: 2)")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    failed = False
    try:
        files = sorted(Path(arguments.netlist).glob("*.spice"))
        if not files:
            raise MeasurementError(f"{arguments.netlist}: holds no .spice files")
        hierarchy = read_netlist(files, arguments.deck)
    except MeasurementError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1

    for index, path in enumerate(arguments.files):
        if index:
            print()
        try:
            result = breakdown(read_listing(path), hierarchy)
        except MeasurementError as error:
            print(f"noise_groups: {error}", file=sys.stderr)
            failed = True
            continue
        print(format_table(result))
        if abs(result.error_pct) > arguments.tolerance:
            print(f"noise_groups: {path}: sum of groups {result.sum * 1e6:.1f} uV differs from "
                  f"onoise_total {result.total * 1e6:.1f} uV by more than {arguments.tolerance:g} %",
                  file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
