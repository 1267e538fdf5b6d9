#!/usr/bin/env python3
"""The channel model on 200 dies: power-up trim, residual offset over supply and temperature, 3% sign cases.

Usage: dies.py RUN_FOLDER WORK_FOLDER, where RUN_FOLDER is signoff's output of the record bench model_blocks
on mismatch samples. Each die takes its gain error, DAC LSB and DAC zero at every condition from one block
sample, in turn. Its offset at the trim condition is drawn from the untrimmed sigma of the whole channel,
and follows the block samples' offset from condition to condition by a fitted factor.
"""

import pathlib
import random
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import parameters  # noqa: E402
from block_conditions import CONDITIONS  # noqa: E402
from decks import fail, icarus  # noqa: E402

DIES = 200
SEED = 2026
# untrimmed offset sigma of the transistor channel, pooled over three runs of make untrimmed_record, A
UNTRIMMED_SIGMA = {"low": 24.0e-9, "high": 256e-9}
# the specification's residual offset limits, A
LIMIT = {"low": 15e-9, "high": 150e-9}
FIELDS = ("gain_error", "offset", "lsb", "trim_zero")
SCALE = {"gain_error": 1e-6, "offset": 1e-9, "lsb": 1e-9, "trim_zero": 1e-9}
UNIT = {"gain_error": "ppm", "offset": "na", "lsb": "na", "trim_zero": "na"}


def label(condition):
    temperature, supply = condition
    return f"t{temperature}_v{int(round(supply * 100))}"


def read_samples(run_folder):
    logs = sorted(pathlib.Path(run_folder).glob("spec/model_blocks/*_sample_*/command.log"))
    if len(logs) < 2:
        fail(f"{run_folder}: fewer than two samples of model_blocks")
    samples = []
    for log in logs:
        found = parameters.figures(log.read_text(), str(log))
        sample = {}
        for condition in CONDITIONS:
            for scale in ("low", "high"):
                for field in FIELDS:
                    name = f"{label(condition)}_{field}_{scale}_{UNIT[field]}"
                    sample[(condition, scale, field)] = parameters.need(found, name, str(log)) * SCALE[field]
        samples.append(sample)
    return samples


def drift_factor(samples, condition, scale):
    """Least-squares factor from a sample's offset deviation at the trim condition to that at another."""
    trim = [sample[(CONDITIONS[0], scale, "offset")] for sample in samples]
    other = [sample[(condition, scale, "offset")] for sample in samples]
    trim_mean, other_mean = statistics.fmean(trim), statistics.fmean(other)
    spread = sum((value - trim_mean) ** 2 for value in trim)
    if spread == 0:
        fail("the block samples' offsets do not differ")
    return sum((a - trim_mean) * (b - other_mean) for a, b in zip(trim, other)) / spread


def die_table(samples):
    generator = random.Random(SEED)
    means = {(condition, scale): statistics.fmean(sample[(condition, scale, "offset")] for sample in samples)
             for condition in CONDITIONS for scale in ("low", "high")}
    factors = {(condition, scale): drift_factor(samples, condition, scale)
               for condition in CONDITIONS for scale in ("low", "high")}
    lines = [str(DIES)]
    for die in range(DIES):
        sample = samples[die % len(samples)]
        draw = {scale: generator.gauss(0.0, UNTRIMMED_SIGMA[scale]) for scale in ("low", "high")}
        for condition in CONDITIONS:
            row = []
            for scale in ("low", "high"):
                offset = means[(condition, scale)] + factors[(condition, scale)] * draw[scale]
                row += [sample[(condition, scale, "gain_error")], offset, sample[(condition, scale, "lsb")],
                        sample[(condition, scale, "trim_zero")]]
            lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n", factors


def summary(output):
    records = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["die"]:
            if len(words) != 12:
                fail(f"unparsed line: {line}")
            records.append({"die": int(words[1]), "scale": words[3], "code": int(words[5]),
                            "condition": int(words[7]), "residual": float(words[9]) * 1e-9,
                            "wrong": int(words[11])})
    if len(records) != DIES * 2 * len(CONDITIONS):
        fail(f"{len(records)} results, expected {DIES * 2 * len(CONDITIONS)}")
    return records


def main():
    if len(sys.argv) != 3:
        fail("usage: dies.py RUN_FOLDER WORK_FOLDER")
    work = pathlib.Path(sys.argv[2]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    samples = read_samples(sys.argv[1])
    table, factors = die_table(samples)
    table_path = work / "dies.txt"
    table_path.write_text(table)
    records = summary(icarus("dies", "model/tb_dies.sv", work, [f"+table={table_path}"]))

    print(f"{DIES} dies, seed {SEED}, block figures from {len(samples)} mismatch samples in turn")
    for scale in ("low", "high"):
        print(f"\n{scale} range, untrimmed sigma {UNTRIMMED_SIGMA[scale] * 1e9:.1f} nA, "
              f"limit {LIMIT[scale] * 1e9:.0f} nA")
        codes = [record["code"] for record in records if record["scale"] == scale and record["condition"] == 0]
        print(f"trim codes {min(codes)} to {max(codes)}, {sum(abs(code) == 15 for code in codes)} dies at a span end")
        for index, condition in enumerate(CONDITIONS):
            chosen = [record for record in records if record["scale"] == scale and record["condition"] == index]
            residuals = [record["residual"] for record in chosen]
            worst = max(residuals, key=abs)
            over = [record["die"] for record in chosen if abs(record["residual"]) > LIMIT[scale]]
            wrong = sum(record["wrong"] for record in chosen)
            print(f"{condition[0]:>2} C {condition[1]:.2f} V: offset factor {factors[(condition, scale)]:.3f}, "
                  f"residual mean {statistics.fmean(residuals) * 1e9:+.2f} nA, sigma "
                  f"{statistics.pstdev(residuals) * 1e9:.2f} nA, worst {worst * 1e9:+.2f} nA, "
                  f"{len(over)} dies over the limit{' ' + str(over) if over else ''}, "
                  f"{wrong} wrong of {20 * DIES} sign cases")


if __name__ == "__main__":
    main()
