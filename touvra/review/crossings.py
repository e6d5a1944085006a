import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from touvra.benches.macro import STEP_SIZE, SimulationError, _spiceinit, nearest_code
from touvra.benches.step import settled_output
from touvra.ideal import gain_peak, gain_peak_frequency, peak_value
from touvra.measure import shape_error, step_peak, thd
from touvra.waveform import TRANSIENT_FALLBACK, MeasurementError, parse_number, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "crossings"
JOBS = 3

# input common-mode range of the pins, which V_CM sets through the amplifier ahead
CM_LOW = 0.75
CM_HIGH = 1.05

# tone as in the thd bench
OUTPUT_PEAK = 0.5
PERIODS = 4
HARMONICS = 9


@dataclass(frozen=True)
class Corner:
    process: str
    passives: str
    temp: float
    vdd: float
    vdd_core: float

    def describe(self):
        return (f"{self.process}, resistors and capacitors {self.passives}, {self.temp:g} C, "
                f"VDDA {self.vdd:g} V, VDDD {self.vdd_core:g} V")


TYPICAL = Corner("tt", "typ", 27, 3.3, 1.2)
SLOW_COLD = Corner("ss", "wcs", -40, 2.7, 1.08)
FAST_HOT = Corner("ff", "bcs", 125, 3.6, 1.32)


@dataclass(frozen=True)
class Check:
    figure: str
    low: float | None = None
    high: float | None = None
    row: str = ""

    def holds(self, value):
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))

    def describe(self):
        label, unit, _ = FIGURES[self.figure]
        unit = f" {unit}" if unit else ""
        if self.low is not None and self.high is not None:
            text = f"{label} {self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            text = f"{label} at least {self.low:g}{unit}"
        else:
            text = f"{label} at most {self.high:g}{unit}"
        return f"{text} ({self.row})" if self.row else text


@dataclass(frozen=True)
class Run:
    name: str
    kind: str
    deck: str = ""
    params: dict = field(default_factory=dict)
    figures: tuple = ()
    checks: tuple = ()
    reference: str = ""
    target: float = 0.0
    weight: float = 1.0


@dataclass(frozen=True)
class Case:
    name: str
    corner: Corner
    runs: tuple
    reason: str


# name: label, unit, format
FIGURES = {
    "t_start_us": ("start-up after the supply ramp", "us", ".2f"),
    "t_release_us": ("after power-down release", "us", ".2f"),
    "pm_deg": ("phase margin", "deg", ".1f"),
    "rise_rails_reached": ("rails reached, rising", "", "g"),
    "fall_rails_reached": ("rails reached, falling", "", "g"),
    "rise_out_ns": ("out rises in", "ns", ".2f"),
    "fall_out_ns": ("out falls in", "ns", ".2f"),
    "rise_static_na": ("static current, high", "nA", ".3g"),
    "fall_static_na": ("static current, low", "nA", ".3g"),
    "tpk_us": ("peak time", "us", ".3f"),
    "shape_err_pct": ("shape error", "%", ".2f"),
    "peak_mv": ("peak", "mV", ".2f"),
    "vcm_v": ("V_CM", "V", ".4f"),
    "code": ("code", "", ".0f"),
    "frequency_khz": ("tone", "kHz", ".2f"),
    "thd_pct": ("THD", "%", ".3f"),
    "transient_op": ("operating point from the transient fallback", "", ".0f"),
    "seconds": ("run time", "s", ".0f"),
}

TPK_SHORT = Check("tpk_us", high=4.0, row="tpk_short")
TPK_LONG = Check("tpk_us", low=20.0, row="tpk_long")
SHAPE = Check("shape_err_pct", high=10.0, row="shape")
VCM_RANGE = Check("vcm_v", low=CM_LOW, high=CM_HIGH, row="input common-mode range")
STEP_FIGURES = ("tpk_us", "shape_err_pct", "peak_mv", "vcm_v", "transient_op")


def bias_startup():
    return Run("bias_startup", "deck", "tb/bias_startup.sp", figures=("t_start_us", "t_release_us"),
               checks=(Check("t_start_us", high=20.0, row="bias_startup"),))


def loop(name):
    return Run(name, "deck", f"tb/{name}.sp", figures=("pm_deg",),
               checks=(Check("pm_deg", low=45.0, row=name.replace("_loop", "_stability")),))


def level_shift(deck="tb/blocks/level_shift.sp"):
    return Run("level_shift", "deck", deck,
               figures=("rise_rails_reached", "fall_rails_reached", "rise_out_ns", "fall_out_ns",
                        "rise_static_na", "fall_static_na"),
               checks=(Check("rise_rails_reached", low=1, row="switches"),
                       Check("fall_rails_reached", low=1, row="switches")))


def step(code, name=None, reference="", vcm_checked=False, **params):
    checks = (TPK_SHORT if code == 0 else TPK_LONG, SHAPE)
    if vcm_checked:
        checks += (VCM_RANGE,)
    return Run(name or f"step_code{code}", "step", "tb/crossings/step.sp",
               params={"code": code, **params}, figures=STEP_FIGURES, checks=checks,
               reference=reference, weight=2.0 if code else 1.0)


def tone(target_us, **params):
    return Run(f"thd_{target_us}us", "thd", "tb/crossings/tone.sp", params=params,
               figures=("code", "tpk_us", "frequency_khz", "thd_pct"),
               checks=(Check("thd_pct", high=1.0, row=f"thd_{target_us}us"),),
               target=target_us * 1e-6, weight=4.0)


def blocks(shifter=True):
    runs = (bias_startup(), loop("ref_loop"), loop("cm_loop"), loop("buffer_loop"))
    return runs + ((level_shift(),) if shifter else ())


def whole(**params):
    return (step(0, **params), step(31, **params))


def cm_case(name, corner, level, reason):
    return Case(name, corner, whole(vin_cm=level) + (tone(4, vin_cm=level), tone(20, vin_cm=level)),
                reason)


def vcm_case(name, corner, reason):
    return Case(name, corner, (
        loop("ref_loop"),
        step(0, vcm_checked=True),
        step(0, "step_code0_vcm_out", "step_code0", True, ivcm="10u"),
        step(0, "step_code0_vcm_in", "step_code0", True, ivcm="-10u"),
    ), reason)


CASES = (
    Case("slow_cold", SLOW_COLD, blocks() + whole(),
         "the slow and cold corner itself, for every block beside the crossings"),
    Case("fast_hot_low_supply", Corner("ff", "bcs", 125, 2.7, 1.32), blocks() + whole(),
         "fast transistors at the lowest supply leave the least room for the span buffer, the "
         "cascodes and the output stage, and code 31 peaks earliest"),
    Case("slow_hot_low_supply", Corner("ss", "bcs", 125, 2.7, 1.08), blocks() + whole(),
         "vspan nearest the span buffer's reach, where code 31 of the first circuit peaked at "
         "18.4 us; fast passives shorten every peak time"),
    Case("slow_fast_passives", Corner("ss", "bcs", -40, 2.7, 1.08), blocks() + whole(),
         "slow transistors against short RC: code 31 peaks early and the loops see small "
         "capacitors with weak devices"),
    Case("fast_slow_passives", Corner("ff", "wcs", 125, 3.6, 1.32), blocks() + whole(),
         "fast transistors against long RC: code 0 peaks late and the bias current is lowest"),
    Case("level_shift_cross", Corner("ss", "wcs", -40, 3.6, 1.08),
         (level_shift("tb/blocks/level_shift_cross.sp"),) + whole(),
         "strongest keepers against the weakest pull-downs: every tune bit and the span must "
         "still switch"),
    cm_case("cm_high_slow_cold", SLOW_COLD, 1.05,
            "the least room for the input pairs' tails"),
    cm_case("cm_low_fast_hot", FAST_HOT, 0.75,
            "the input pairs' drains nearest triode, with V_com at its highest"),
    cm_case("cm_high_fast_hot", FAST_HOT, 1.05, "the other end of the range at the other corner"),
    cm_case("cm_low_slow_cold", SLOW_COLD, 0.75, "the other end of the range at the other corner"),
    vcm_case("vcm_load_slow_cold", SLOW_COLD,
             "the V_CM buffer's weakest output devices and least headroom"),
    vcm_case("vcm_load_fast_hot", FAST_HOT,
             "the V_CM buffer's highest bandwidth and lowest output resistance of the reference"),
)


# deck preparation

LIB = re.compile(r"^\.lib\s+\S*corner(MOShv|RES|CAP)\.lib\s+\S+\s*$", re.IGNORECASE)
TEMP = re.compile(r"^\.temp\b", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


def _models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def _value(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


def _assign(line, name, value):
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)",
                         re.IGNORECASE)
    return pattern.subn(f"{name}={_value(value)}", line)


def prepare(text, corner, params=None, root=ROOT, models=None):
    """Deck text with the corner's model, temperature and supply lines and the run's parameters.

    The deck's own .lib corner lines are replaced and its .temp dropped. vdd, vdd_core and vsup
    are set where the deck assigns them, and vdd and vdd_core added where it does not, as signoff
    supplies them to its benches. Every other parameter must be assigned in the deck.
    """
    models = Path(models or _models())
    params = dict(params or {})
    supplies = {"vdd": corner.vdd, "vdd_core": corner.vdd_core, "vsup": corner.vdd}
    wanted = {**supplies, **params}
    assigned = set()
    libraries = {}
    lines = []
    header_at = None

    for line in text.splitlines():
        match = LIB.match(line)
        if match:
            kind = match.group(1).upper()
            if kind in libraries:
                raise MeasurementError(f"deck has two corner lines for {kind}")
            libraries[kind] = line
            header_at = len(lines) if header_at is None else header_at
            continue
        if TEMP.match(line):
            continue
        if line.lower().startswith(".param"):
            for name, value in wanted.items():
                line, count = _assign(line, name, value)
                if count:
                    assigned.add(name)
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{root / match.group(2)}"
        lines.append(line)

    missing = {"MOSHV", "RES", "CAP"} - set(libraries)
    if missing:
        raise MeasurementError(f"deck lacks the corner line for {', '.join(sorted(missing))}")
    unknown = set(params) - assigned
    if unknown:
        raise MeasurementError(f"deck assigns no parameter {', '.join(sorted(unknown))}")

    passives = corner.passives
    header = [f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
              f".lib {models / 'cornerRES.lib'} res_{passives}",
              f".lib {models / 'cornerCAP.lib'} cap_{passives}",
              f".temp {corner.temp:g}",
              ".option method=gear reltol=1e-4 rshunt=1e10"]
    added = [f"{name}={_value(supplies[name])}" for name in ("vdd", "vdd_core")
             if name not in assigned]
    if added:
        header.append(".param " + " ".join(added))
    lines[header_at:header_at] = header
    return "\n".join(lines) + "\n"


# ngspice runs

FAILURES = re.compile(r"timestep too small|simulation\(s\) aborted|\berror\b", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s.*)?$")


def simulate(deck, folder, outputs=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(_spiceinit())
    (folder / "run.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / "run.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURES.search(line):
            raise SimulationError(f"ngspice: {line.strip()} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"no {output} written, see {log}")
    return text


def read_figures(text, required, optional=()):
    """Figures printed as 'name = number' by a deck, each at most once."""
    wanted = set(required) | set(optional)
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, token = match.groups()
        value = parse_number(token, f"line {number}: {name}")
        if name in figures and figures[name] != value:
            raise MeasurementError(f"line {number}: {name} printed twice, {figures[name]:g} "
                                   f"and {value:g}")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)} printed")
    return figures


def _step_figures(record):
    time_axis, out, start = settled_output(record)
    shape = shape_error(time_axis, out, start)
    vcm = float(record.signal(2)[time_axis <= start][-1])
    return shape.peak, {"tpk_us": shape.peak.time * 1e6, "shape_err_pct": shape.error_pct,
                        "peak_mv": shape.peak.height * 1e3, "vcm_v": vcm}


class Runner:
    def __init__(self, out=OUT, root=ROOT):
        self.out = Path(out)
        self.root = Path(root)
        self.lock = threading.Lock()

    def _deck(self, run, corner, params):
        text = (self.root / run.deck).read_text()
        return prepare(text, corner, params, self.root)

    def deck(self, case, run, folder):
        checked = {check.figure for check in run.checks}
        text = simulate(self._deck(run, case.corner, run.params), folder)
        figures = read_figures(text, [name for name in run.figures if name in checked],
                               [name for name in run.figures if name not in checked])
        return figures, 1

    def step(self, case, run, folder):
        text = simulate(self._deck(run, case.corner, run.params), folder, ["step.txt"])
        _, figures = _step_figures(read_wrdata(folder / "step.txt"))
        # a fallback leaves V_CM's 600 us hold filter short of its level, so V_CM is marked
        figures["transient_op"] = float(TRANSIENT_FALLBACK in text)
        return figures, 1

    def thd(self, case, run, folder):
        """Code nearest the target by coarse step runs, then a tone at its gain peak, 1 Vpp at OUT."""
        common = {key: value for key, value in run.params.items() if key == "vin_cm"}
        step_deck = (self.root / "tb/crossings/step.sp").read_text()
        peaks = {}
        runs = 0

        def peak(code):
            nonlocal runs
            if code not in peaks:
                record_length = 5
                for _ in range(3):
                    params = {**common, "code": code, "resolution": 30, "record": record_length}
                    where = folder / f"peak_code{code}"
                    runs += 1
                    simulate(prepare(step_deck, case.corner, params, self.root), where,
                             ["step.txt"])
                    try:
                        peaks[code] = step_peak(*settled_output(read_wrdata(where / "step.txt")))
                        break
                    except MeasurementError as error:
                        if "unfinished" not in str(error):
                            raise
                        record_length *= 2
                else:
                    raise SimulationError(f"code {code}: no peak within {record_length} estimates")
            return peaks[code].time

        code = nearest_code(peak, run.target)
        found = peaks[code]
        frequency = gain_peak_frequency(found.time)
        gain = found.height / (peak_value() * STEP_SIZE)
        params = {**common, "code": code, "frequency": frequency,
                  "amplitude": OUTPUT_PEAK / (gain_peak()[1] * gain),
                  "settle": max(10 * found.time, 3 / frequency), "periods": PERIODS,
                  "harmonics": HARMONICS}
        simulate(self._deck(run, case.corner, params), folder, ["tone.txt"])
        record = read_wrdata(folder / "tone.txt")
        result = thd(record.time, record.signal(), frequency, PERIODS, harmonics=HARMONICS)
        return {"code": code, "tpk_us": found.time * 1e6, "frequency_khz": frequency / 1e3,
                "thd_pct": result.thd_pct}, runs + 1

    def execute(self, case, run):
        folder = self.out / case.name / run.name
        started = time.monotonic()
        try:
            figures, count = getattr(self, run.kind)(case, run, folder)
            outcome = Outcome(figures=figures)
        # any failure at all is recorded against the run, never skipped
        except Exception as error:
            outcome = Outcome(failure=f"{type(error).__name__}: {error}")
        outcome.figures["seconds"] = time.monotonic() - started
        with self.lock:
            state = "failed" if outcome.failure else "done"
            print(f"{case.name} {run.name}: {state} in {outcome.figures['seconds']:.0f} s",
                  flush=True)
        return outcome

    def run(self, cases, jobs=JOBS):
        tasks = [(case, run) for case in cases for run in case.runs]
        tasks.sort(key=lambda task: -task[1].weight)
        results = {case.name: {} for case in cases}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(self.execute, case, run): (case, run) for case, run in tasks}
            for future in as_completed(futures):
                case, run = futures[future]
                results[case.name][run.name] = future.result()
                write_results(self.out / case.name / "results.txt", case, results[case.name])
        return results


# results files

@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    failure: str = ""


RESULT = re.compile(r"^(\w+)\s+(\w+)\s+=\s+(\S+)$")
FAILED = re.compile(r"^(\w+)\s+failed:\s+(.+)$")


def write_results(path, case, outcomes):
    lines = []
    for run in case.runs:
        outcome = outcomes.get(run.name)
        if outcome is None:
            lines.append(f"{run.name} failed: not run")
            continue
        if outcome.failure:
            lines.append(f"{run.name} failed: {' '.join(outcome.failure.split())}")
        for name, value in outcome.figures.items():
            lines.append(f"{run.name} {name} = {value:.6g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_results(path):
    """Outcomes by run from a results file: 'RUN FIGURE = NUMBER' and 'RUN failed: REASON'."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    outcomes = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        failed = FAILED.match(line)
        match = RESULT.match(line)
        if failed:
            outcome = outcomes.setdefault(failed.group(1), Outcome())
            if outcome.failure:
                raise MeasurementError(f"{path}:{number}: {failed.group(1)} failed twice")
            outcome.failure = failed.group(2)
        elif match:
            run, name, token = match.groups()
            value = parse_number(token, f"{path}:{number}: {run} {name}")
            figures = outcomes.setdefault(run, Outcome()).figures
            if name in figures:
                raise MeasurementError(f"{path}:{number}: {run} {name} given twice")
            figures[name] = value
        else:
            raise MeasurementError(f"{path}:{number}: not a result line: {line.strip()!r}")
    if not outcomes:
        raise MeasurementError(f"{path}: holds no results")
    return outcomes


# judgement and table

def judge(run, outcome):
    """'pass' or 'fail' with the reasons, for one run's outcome."""
    if outcome is None:
        return "fail", ["no result"]
    if outcome.failure:
        return "fail", [outcome.failure]
    reasons = []
    for check in run.checks:
        value = outcome.figures.get(check.figure)
        if value is None:
            reasons.append(f"no {FIGURES[check.figure][0]}")
        elif not check.holds(value):
            reasons.append(f"misses {check.describe()}")
    return ("fail" if reasons else "pass"), reasons


def _format(name, value):
    label, unit, style = FIGURES[name]
    if name == "transient_op":
        return label if value else ""
    return f"{label} {value:{style}}{' ' + unit if unit else ''}"


def describe_run(run):
    text = run.name.replace("_", " ")
    extra = []
    if "vin_cm" in run.params:
        extra.append(f"inputs at {run.params['vin_cm']:g} V")
    if "ivcm" in run.params:
        direction = "into" if str(run.params["ivcm"]).startswith("-") else "out of"
        extra.append(f"10 uA {direction} VCM")
    return text + (f" ({', '.join(extra)})" if extra else "")


def format_table(cases, results, commit=""):
    lines = []
    if commit:
        lines += [f"Ran on commit {commit}.", ""]
    total = 0.0
    for case in cases:
        outcomes = results.get(case.name, {})
        lines += [f"### {case.name}", "", case.corner.describe() + ".", "",
                  "| run | figures | limits | result |", "|---|---|---|---|"]
        for run in case.runs:
            outcome = outcomes.get(run.name)
            verdict, reasons = judge(run, outcome)
            shown = []
            if outcome is not None:
                total += outcome.figures.get("seconds", 0.0)
                shown = [_format(name, outcome.figures[name]) for name in run.figures
                         if name in outcome.figures]
                shown = [text for text in shown if text]
                reference = outcomes.get(run.reference)
                if reference and "vcm_v" in outcome.figures and "vcm_v" in reference.figures:
                    shift = (outcome.figures["vcm_v"] - reference.figures["vcm_v"]) * 1e3
                    shown.append(f"V_CM shift {shift:+.2f} mV")
                if outcome.failure:
                    shown.append(outcome.failure)
            limits = "; ".join(check.describe() for check in run.checks)
            result = verdict if not reasons else f"{verdict}: {'; '.join(reasons)}"
            lines.append(f"| {describe_run(run)} | {', '.join(shown) or 'none'} | {limits} "
                         f"| {result} |")
        lines.append("")
    lines.append(f"Total simulation time {total / 60:.1f} CPU minutes.")
    return "\n".join(lines) + "\n"


def _commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "tb", "touvra"],
                               cwd=root, text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes to the netlists, decks or code" if dirty else "")


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m touvra.review.crossings",
        description="Each block's shortest bench at the crossings of the specification's ranges.")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder (default: build/crossings)")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"ngspice runs at a time (default: {JOBS})")
    parser.add_argument("--case", action="append", choices=[case.name for case in CASES],
                        help="run this case only (repeatable)")
    parser.add_argument("--table", action="store_true",
                        help="only rebuild the table from the results files in the run folder")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    cases = [case for case in CASES if not arguments.case or case.name in arguments.case]
    if arguments.jobs < 1:
        print("crossings: --jobs must be at least 1", file=sys.stderr)
        return 2

    if arguments.table:
        results = {}
        for case in cases:
            try:
                results[case.name] = read_results(arguments.out / case.name / "results.txt")
            except MeasurementError as error:
                print(f"crossings: {error}", file=sys.stderr)
                return 1
    else:
        results = Runner(arguments.out).run(cases, arguments.jobs)

    table = format_table(cases, results, _commit(ROOT))
    (arguments.out / "table.md").parent.mkdir(parents=True, exist_ok=True)
    (arguments.out / "table.md").write_text(table)
    print(table)
    verdicts = [judge(run, results[case.name].get(run.name))[0] for case in cases
                for run in case.runs]
    failed = verdicts.count("fail")
    print(f"crossings: {len(verdicts)} runs, {failed} of them failing, table in "
          f"{arguments.out / 'table.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
