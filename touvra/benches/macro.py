"""Whole-macro transient runs for the command benches (code search, THD, wake-up)."""

import math
import os
import subprocess
from pathlib import Path

from ..ideal import peak_value
from ..measure import shape_error, step_peak
from ..waveform import TRANSIENT_FALLBACK, MeasurementError, operating_level, read_wrdata
from .step import settled_output

PARENTS = ["section1", "biquad_b", "biquad_a", "filter", "touvra"]
STEP_SIZE = 0.05  # differential
EDGE = 100e-9


SUPPLIES = "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd_core}"
RAMP = 2e-6
# ngspice stops on "timestep too small" at a supply ramp or a power-down edge when its maximum
# step is long, so the wake-up run holds a few nanoseconds from start to end
EDGE_STEP = 4e-9


# start of the operating-point search, the same file as the plain decks include; it takes the tune
# code from the parameters c0 to c4
NODESET = Path("tb") / "starts.inc"


# when its operating-point search fails, ngspice falls back on a transient; this one ramps the
# supplies over 10 us and runs to 40 us, so that the slow nodes settle before the analysis. gmin
# and source stepping are skipped: wherever the direct search failed they failed too, after about
# four minutes a run, and the fallback after them gave the same waveform within 0.05 mV
OPTRAN = "optran 1 0 0 20n 40u 10u"


CODES = 32
CODE_RATIO = 1.08  # design step in peak time from one code to the next


def nearest_code(peak, target, codes=CODES, ratio=CODE_RATIO):
    """Code whose peak time is nearest the target, in ratio, for peak times rising with the code.

    The walk starts at the code that code 0's peak time and the design step predict, and moves
    one code at a time until two neighbours bracket the target, so a good guess costs two or
    three step runs where a bisection over 32 codes costs six.
    """
    if target <= 0:
        raise ValueError(f"target peak time {target!r} is not positive")
    first = peak(0)
    if first >= target:
        return 0
    code = min(codes - 1, max(1, round(math.log(target / first) / math.log(ratio))))
    if peak(code) < target:
        while code < codes - 1 and peak(code + 1) < target:
            code += 1
        if code == codes - 1:
            return code
        low, high = code, code + 1
    else:
        while peak(code - 1) >= target:
            code -= 1
        low, high = code - 1, code
    below = target / peak(low)
    above = peak(high) / target
    return low if below <= above else high


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def _spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        library = osdi / f"{name}.osdi"
        if not library.is_file():
            raise SimulationError(f"missing device library {library}")
        lines.append(f"osdi {library}")
    return "\n".join(lines) + "\n"


class Macro:
    """One corner (or mismatch sample) of the whole macro, as signoff hands it to a command bench."""

    def __init__(self, root=None, folder=None):
        self.root = Path(root or os.getcwd())
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd_core = float(os.environ["SIGNOFF_VDD_CORE"])
        for path in (self.header, self.cells, self.root / NODESET):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(_spiceinit())
        self.runs = 0
        self.fallbacks = []
        self.peaks = {}
        self.records = {}

    def _pins(self, code, pd_wave="0"):
        bits = [(code >> bit) & 1 for bit in range(5)]
        lines = [f"vpd pds 0 {pd_wave}", "rpd pds pd 1k"]
        for bit, value in enumerate(bits):
            lines.append(f"vt{bit} t{bit}s 0 {value * self.vdd_core:g}")
            lines.append(f"rt{bit} t{bit}s tune{bit} 1k")
        return "\n".join(lines)

    def _deck(self, title, stimulus, code, control, pd_wave="0", supplies=None, starts=True):
        parents = "\n".join(f".include {self.root / 'netlist' / name}.spice" for name in PARENTS)
        # with uic and these starts in the deck, ngspice stopped at its first step on a level
        # shifter's output (wake-up at fast_hot), so the wake-up run goes without them
        bits = " ".join(f"c{bit}={(code >> bit) & 1}" for bit in range(5))
        starts = f".param {bits}\n.include {self.root / NODESET}" if starts else ""
        return f"""{title}
.include {self.header}
.include {self.cells}
{parents}
.option method=gear reltol=1e-4 klu
{supplies or SUPPLIES}
{stimulus}
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p
{self._pins(code, pd_wave)}
xdut vdda vddd 0 inp inn out vcm pd tune0 tune1 tune2 tune3 tune4 touvra
{starts}
cadc out 0 2p
cvcm vcm 0 10p
.control
set num_threads=1
{OPTRAN}
save out inp inn
{control}
.endc
.end
"""

    def run(self, name, deck, outputs):
        self.runs += 1
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or "Error" in text or "error:" in text.lower():
            raise SimulationError(f"{name}: ngspice failed, see {log}")
        if TRANSIENT_FALLBACK in text:
            self.fallbacks.append(name)
            print(f"{name}: operating point from the transient fallback, not found directly")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise SimulationError(f"{name}: no {output} written, see {log}")
        return [read_wrdata(self.folder / output) for output in outputs]

    def step(self, code, start, stop, max_step, name=None):
        """Step response at OUT for one tune code, the step at start; returns the settled record.

        ngspice often finds the macro's operating point only by its transient fallback, which
        leaves slow modes unsettled, so the step waits and the output must be still before it.
        """
        high = 0.9 + STEP_SIZE / 2
        low = 0.9 - STEP_SIZE / 2
        stimulus = (f"vip inps 0 pwl(0 0.9 {start:g} 0.9 {start + EDGE:g} {high:g})\n"
                    f"vin inns 0 pwl(0 0.9 {start:g} 0.9 {start + EDGE:g} {low:g})")
        name = name or f"step_code{code}"
        output = f"{name}.txt"
        control = (f"tran {max_step / 4:g} {stop:g} 0 {max_step:g}\n"
                   f"wrdata {output} v(out) v(inp)-v(inn)")
        deck = self._deck(f"Touvra step at tune code {code}", stimulus, code, control)
        record, = self.run(name, deck, [output])
        return settled_output(record)

    def shape(self, code):
        """Shape error of a fine step run at this code, its maximum step a 120th of the peak time.

        The shape error converges only near a hundredth of the peak time, which the search runs
        do not need for the peak time alone.
        """
        if code not in self.records:
            peak = self.peak_time(code).time
            start = max(20e-6, 4 * peak)
            self.records[code] = self.step(code, start, start + 5 * peak, peak / 120,
                                           name=f"shape_code{code}")
        return shape_error(*self.records[code])

    def peak_time(self, code):
        """Peak time and height of a coarse step run, its maximum step a 30th of the estimate."""
        if code not in self.peaks:
            estimate = 3.0e-6 * CODE_RATIO ** code
            start = max(20e-6, 4 * estimate)
            stop = start + 5 * estimate
            for _ in range(3):
                try:
                    record = self.step(code, start, stop, estimate / 30)
                    self.peaks[code] = step_peak(*record)
                    break
                except MeasurementError as error:
                    if "unfinished" not in str(error) and "end of the record" not in str(error):
                        raise
                    stop = start + 2 * (stop - start)
            else:
                raise SimulationError(f"code {code}: step did not finish within {stop:g} s")
        return self.peaks[code]

    def nearest_code(self, target):
        """The code whose step peak time is nearest the target, from a walk on step runs."""
        return nearest_code(lambda code: self.peak_time(code).time, target)

    def gain(self, code):
        """Differential gain scale of the filter at a code, from its step peak."""
        return self.peak_time(code).height / (peak_value() * STEP_SIZE)

    def tone(self, code, frequency, amplitude, settle, periods, max_step, probes=()):
        """Sine at the input, differential peak amplitude; OUT, then each probe, over settle plus periods."""
        half = amplitude / 2
        stimulus = (f"vip inps 0 sin(0.9 {half:g} {frequency:.9g})\n"
                    f"vin inns 0 sin(0.9 {-half:g} {frequency:.9g})")
        stop = settle + periods / frequency
        output = f"tone_code{code}.txt"
        vectors = " ".join(f"v({probe})" for probe in ["out", *probes])
        saves = f"save {' '.join(probes)}\n" if probes else ""
        control = f"{saves}tran {max_step / 4:g} {stop:g} 0 {max_step:g}\nwrdata {output} {vectors}"
        deck = self._deck(f"Touvra tone at tune code {code}", stimulus, code, control)
        record, = self.run(f"tone_code{code}", deck, [output])
        return record

    def settled_level(self, code):
        """OUT at the operating point of the running macro (PD low, inputs at 0.9 V) at a tune code.

        The level must come from ngspice's own search, started from the deck's node starts,
        never from its transient fallback.
        """
        name = f"level_code{code}"
        # the 10 Gohm shunts of the other runs draw about 0.35 nA through the 30 Mohm V_CM filter
        # and hold V_CM some 10 mV under its reference, so this run and the wake-up run use 1 Tohm
        stimulus = "vip inps 0 0.9\nvin inns 0 0.9\n.option rshunt=1e12"
        control = ('save xdut.xbias.vcm_quiet xdut.xbias.vcm_ref\n'
                   'op\nlet level = v(out)\necho "settled_out = $&level"\n'
                   'let held = v(xdut.xbias.vcm_quiet) - v(xdut.xbias.vcm_ref)\n'
                   'echo "held V_CM $&held V from its reference"')
        deck = self._deck(f"Touvra operating point at tune code {code}", stimulus, code, control)
        self.run(name, deck, [])
        return operating_level(self.folder / f"{name}.log", "settled_out")

    def wake(self, code, release, stop):
        """OUT after power-down is released at the given time.

        The supplies ramp up with pd high and the run starts from all nodes at 0 V, because with
        pd high many nodes float and ngspice finds no operating point. The shunts are those of
        settled_level(), so that OUT settles to the level found there.
        """
        core = self.vdd_core
        pd_wave = f"pwl(0 0 {RAMP:g} {core:g} {release:g} {core:g} {release + EDGE:g} 0)"
        supplies = (f"vdda vdda 0 pwl(0 0 {RAMP:g} {{vdd}})\n"
                    f"vddd vddd 0 pwl(0 0 {RAMP:g} {{vdd_core}})")
        stimulus = (f"vip inps 0 pwl(0 0 {RAMP:g} 0.9)\n"
                    f"vin inns 0 pwl(0 0 {RAMP:g} 0.9)\n"
                    ".option rshunt=1e12")
        output = f"wake_code{code}.txt"
        control = f"tran {EDGE_STEP / 4:g} {stop:g} 0 {EDGE_STEP:g} uic\nwrdata {output} v(out)"
        deck = self._deck(f"Touvra wake-up at tune code {code}", stimulus, code, control, pd_wave,
                          supplies, starts=False)
        record, = self.run(f"wake_code{code}", deck, [output])
        return record
