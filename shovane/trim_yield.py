"""Trimmed-trip spread and yield of sampled parts, from the model's mismatch samples."""

import argparse
import sys
from pathlib import Path

import numpy as np

from shovane import model
from shovane.spice import read_figures

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS_MV = (20.0, 10.0)


def corner_report(nominal_log, sample_logs, parts, seed):
    """Spread and yield at one corner, as lines of text."""
    figures = read_figures(nominal_log, ["corner_temp_c"])
    nominal = model.from_figures(figures, with_jitter=True)
    samples = [model.from_figures(read_figures(log)) for log in sample_logs]
    sampled = model.sample_parts(nominal, samples, parts, seed)

    lines = [f"{len(samples)} mismatch samples, {parts} parts, seed {seed}, "
             f"jitter estimate {1e3 * nominal.jitter_rms:.2f} mV rms"]
    for title, with_jitter in (("static trip", False), ("with jitter", True)):
        errors = model.trimmed_errors_mv(sampled, with_jitter, seed)
        refused = int(np.count_nonzero(np.isnan(errors)))
        trimmed = errors[~np.isnan(errors)]
        summary = (f"  {title}: worst |trip - 1.620 V| over -40, 27 and 125 C, "
                   f"median {np.median(trimmed):.2f} mV, 99.7th percentile "
                   f"{np.percentile(trimmed, 99.73):.2f} mV, largest {trimmed.max():.2f} mV, "
                   f"{refused} refused")
        lines.append(summary)
        for limit in LIMITS_MV:
            lines.append(f"    yield within +-{limit:.0f} mV: "
                         f"{100 * model.yield_fraction(errors, limit):.1f} %")
    temperatures = sorted({27, int(round(figures["corner_temp_c"]))})
    for temp in temperatures:
        untrimmed = np.array([part.trip(16, temp) for part in sampled])
        lines.append(f"  untrimmed trip at code 16 and {temp} C: mean {untrimmed.mean():.4f} V, "
                     f"sigma {1e3 * untrimmed.std(ddof=1):.2f} mV")
    for temp in temperatures:
        spread = model.untrimmed_spread(nominal, samples, temp=temp)
        terms = ", ".join(f"{term} {1e3 * spread[term]:.2f}" for term in model.SPREAD_TERMS)
        lines.append(f"  untrimmed sigma of the samples at code 16 and {temp} C, mV at VDD: "
                     f"all {1e3 * spread['all']:.2f}, {terms}, "
                     f"root sum square {1e3 * spread['root_sum_square']:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", type=Path, help="run folders of the model testbench, by corner")
    parser.add_argument("samples", type=Path,
                        help="run folders of model_blocks, by corner and sample")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(argv)

    status = 0
    for corner in options.corners.split(","):
        print(f"{corner}:")
        logs = sorted(options.samples.glob(f"{corner}_sample_*/command.log"),
                      key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
        try:
            if not logs:
                raise model.ModelError(f"no mismatch samples for {corner} in {options.samples}")
            lines = corner_report(options.nominal / corner / "command.log", logs, options.parts,
                                  options.seed)
        except (model.ModelError, ValueError) as failure:
            print(f"  failed: {failure}")
            status = 1
            continue
        print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
