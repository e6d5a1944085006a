"""THD bench: the codes nearest 4 us and 20 us, a tone at each one's gain peak, 1 Vpp at OUT.

The step runs of the search also give the shape error at those two codes."""

import os
import sys

from ..ideal import gain_peak, gain_peak_frequency
from ..measure import node_levels, thd
from ..waveform import MeasurementError
from .macro import Macro, SimulationError

OUTPUT_PEAK = 0.5
PERIODS = 4
HARMONICS = 9
# THD converges only near a hundredth of the tone's period: a 36th read it about a tenth low, and
# a 200th moved it by under 0.007 points at slow_cold and fast_hot, at both codes
STEPS_PER_PERIOD = 100
TARGETS = {"4us": 4e-6, "20us": 20e-6}

# node pairs, and the source of the always-on output copy's cascode that writes each positive node
NODES = {
    "n1": ("xdut.xfilter.n1p", "xdut.xfilter.n1n", "xdut.xfilter.xt0o.xon.xa"),
    "n2": ("xdut.xfilter.n2p", "xdut.xfilter.n2n", "xdut.xfilter.xs1.xt1b.xon.xa"),
    "n3": ("xdut.xfilter.xsb.n3p", "xdut.xfilter.xsb.n3n", "xdut.xfilter.xsb.xt2i.xon.xa"),
    "n4": ("xdut.xfilter.n4p", "xdut.xfilter.n4n", "xdut.xfilter.xsb.xt2a.xon.xa"),
    "n5": ("xdut.n5p", "xdut.n5n", "xdut.xfilter.xsa.xt4o.xon.xa"),
}


def report_nodes(record, frequency):
    """Print each node pair's common-mode error and its cascode room over the measured periods."""
    start = record.time[-1] - PERIODS / frequency
    reference = record.signal(1)
    parts = []
    for index, name in enumerate(NODES):
        positive, negative, source = (record.signal(2 + 3 * index + offset) for offset in range(3))
        levels = node_levels(record.time, positive, negative, reference, source, start)
        parts.append(f"{name} {levels.common_mode * 1e3:+.1f} mV, room {levels.room:.3f} V")
    print("node common mode against vcm and cascode room at 1 Vpp: " + "; ".join(parts))


def main():
    sample = os.environ.get("SIGNOFF_SEED", "0").strip() or "0"
    sample = "" if sample == "0" else sample
    try:
        macro = Macro()
        for label, target in TARGETS.items():
            code = macro.nearest_code(target)
            peak = macro.peak_time(code).time
            frequency = gain_peak_frequency(peak)
            amplitude = OUTPUT_PEAK / (gain_peak()[1] * macro.gain(code))
            settle = max(10 * peak, 3 / frequency)
            probes = ["vcm", *(probe for pair in NODES.values() for probe in pair)]
            record = macro.tone(code, frequency, amplitude, settle, PERIODS,
                                max_step=1 / (STEPS_PER_PERIOD * frequency), probes=probes)
            result = thd(record.time, record.signal(0), frequency, PERIODS, harmonics=HARMONICS)
            print(f"code {code} for {label}: peak time {peak * 1e6:.3f} us, tone {frequency:.1f} Hz, "
                  f"input {amplitude * 1e3:.1f} mV peak differential, "
                  f"output {result.fundamental * 1e3:.1f} mV peak")
            report_nodes(record, frequency)
            print(f"thd_{label}_pct = {result.thd_pct:.4f}")
            if sample:
                print(f"shape at the {label} code not run in mismatch sample {sample}: no row judges it")
            else:
                print(f"shape_{label}_pct = {macro.shape(code).error_pct:.3f}")
        print(f"step runs for the search {len(macro.peaks)}, simulations {macro.runs}")
    except (MeasurementError, SimulationError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
