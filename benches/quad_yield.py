"""Share of parts with a quadrature phase beyond 3.0 degrees, from the divider bench's mismatch samples.

The phase error is the largest of three absolute departures, so its mean plus three sigma is not its
99.87 % point. For each group of samples (a corner, or a crossing) we instead fit a trivariate normal to
the signed departures of ck90, ck180 and ck270 (the samples' means and covariance) and count the parts
of that normal with any departure beyond 3.0 degrees, by a Monte Carlo of 10^6 draws with a fixed seed.
The count's own sampling error, sqrt(p (1 - p) / 10^6), is printed beside it. It does not include the
error of the fit itself, which from 20 or 200 samples is much the larger.

Each argument is the output folder of one `signoff sim` run of the divider bench. Its values.csv names
the groups through the rows of the folded figure, and each sample's departures are read from that
sample's printed figures (post.log), because values.csv keeps only the mean and three sigma.
"""

import csv
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

DEPARTING = ("ck90", "ck180", "ck270")
FIGURES = ("phase_error_deg", "duty_error_pct") + tuple(f"departure_{name}_deg" for name in DEPARTING)

# row of the folded figure that names every group of samples
FOLDED_ROW = "quadrature_phase_3sigma"
GROUP = re.compile(r"(?P<label>.+), 3sigma of (?P<count>\d+) samples")

LIMIT_DEG = 3.0
WATCH_DEG = 2.5
DRAWS = 10**6
SEED = 20261


class YieldError(Exception):
    pass


def share_beyond(mean, covariance, limit=LIMIT_DEG, draws=DRAWS, seed=SEED):
    """Share of a multivariate normal with any component beyond +-limit, and its sampling error."""
    generator = np.random.default_rng(seed)
    points = generator.multivariate_normal(mean, covariance, size=draws, method="svd")
    share = float(np.mean(np.any(np.abs(points) > limit, axis=1)))
    return share, math.sqrt(share * (1 - share) / draws)


def read_groups(folder):
    """Labels and sample counts of the folded figure's groups, with its mean plus three sigma, from values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise YieldError(f"{path} is missing: no results table from the run")
    groups = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise YieldError(f"{path} is garbled: no header with row, where and value")
        for line in reader:
            if line["row"] != FOLDED_ROW:
                continue
            match = GROUP.fullmatch(line["where"] or "")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise YieldError(f"{path} is garbled: {FOLDED_ROW} at {line['where']!r} reads {line['value']!r}") from None
            if not match or not math.isfinite(value):
                raise YieldError(f"{path} is garbled: {FOLDED_ROW} at {line['where']!r} reads {line['value']!r}")
            label = match["label"]
            groups.setdefault(label, {"count": int(match["count"]), "bounds": []})["bounds"].append(value)
    if not groups:
        raise YieldError(f"{path} holds no {FOLDED_ROW} row: the run had no mismatch samples")
    for label, group in groups.items():
        if len(group["bounds"]) != 2:
            raise YieldError(f"{path} is garbled: {FOLDED_ROW} at {label} has {len(group['bounds'])} values, not 2")
    return groups


def read_sample(path):
    """The figures of one sample's post.log."""
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise YieldError(f"{path} is garbled: {line!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise YieldError(f"{path} prints no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in FIGURES):
        raise YieldError(f"{path} has a figure that is not finite")

    # Each figure is printed to 0.1 millidegree, so allow for the rounding of both sides.
    folded = max(abs(figures[f"departure_{name}_deg"]) for name in DEPARTING)
    if abs(folded - figures["phase_error_deg"]) > 2e-4:
        raise YieldError(f"{path}: phase_error_deg {figures['phase_error_deg']} is not the largest departure {folded}")
    return figures


def read_run(folder):
    """Every group's samples of one run, as {label: [figures of sample 1, 2, ...]}."""
    runs = {}
    for label, group in read_groups(folder).items():
        samples = []
        for number in range(1, group["count"] + 1):
            name = re.sub(r"[^\w.+-]", "_", f"{label} sample {number}")
            samples.append(read_sample(Path(folder) / "spec" / "divider" / name / "post.log"))

        # The samples must be those that signoff judged.
        if len(samples) > 1:
            folded = [sample["phase_error_deg"] for sample in samples]
            upper = statistics.fmean(folded) + 3 * statistics.stdev(folded)
            if abs(upper - max(group["bounds"])) > 1e-6 * max(1.0, abs(upper)):
                raise YieldError(f"{folder}: the samples of {label} give mean plus three sigma {upper:.6f}, "
                                 f"the table {max(group['bounds']):.6f}")
        runs[label] = samples
    return runs


def summary(samples):
    """Fit, share beyond the limit and counts of one group of samples."""
    if len(samples) < 3:
        raise YieldError(f"{len(samples)} samples cannot give a covariance of three departures")
    departures = np.array([[sample[f"departure_{name}_deg"] for name in DEPARTING] for sample in samples])
    folded = np.array([sample["phase_error_deg"] for sample in samples])
    duty = np.array([sample["duty_error_pct"] for sample in samples])
    mean = departures.mean(axis=0)
    covariance = np.cov(departures, rowvar=False)
    sigma = np.sqrt(np.diag(covariance))
    share, error = share_beyond(mean, covariance)
    return {
        "count": len(samples),
        "mean": mean,
        "sigma": sigma,
        "correlation": covariance / np.outer(sigma, sigma),
        "share": share,
        "share_error": error,
        "folded_mean": float(folded.mean()),
        "folded_sigma": float(folded.std(ddof=1)),
        "over_watch": int(np.sum(folded > WATCH_DEG)),
        "over_limit": int(np.sum(folded > LIMIT_DEG)),
        "worst": (float(folded.max()), int(folded.argmax()) + 1),
        "worst_duty": (float(duty.max()), int(duty.argmax()) + 1),
    }


def report(label, folder, result):
    lines = [f"{label}, {result['count']} samples ({folder})",
             f"  {'departure':10} {'mean':>7} {'sigma':>7}   correlation with " + " ".join(f"{name:>6}" for name in DEPARTING)]
    for row, name in enumerate(DEPARTING):
        correlations = " ".join(f"{value:6.2f}" for value in result["correlation"][row])
        lines.append(f"  {name:10} {result['mean'][row]:7.3f} {result['sigma'][row]:7.3f}   {'':17}{correlations}")
    lines += [
        f"  share beyond {LIMIT_DEG} deg: {100 * result['share']:.3f} % "
        f"(normal fit, {DRAWS:.0e} draws, sampling error {100 * result['share_error']:.3f} %)",
        f"  phase error: mean {result['folded_mean']:.3f}, sigma {result['folded_sigma']:.3f}, "
        f"mean plus three sigma {result['folded_mean'] + 3 * result['folded_sigma']:.3f}, "
        f"worst {result['worst'][0]:.3f} (sample {result['worst'][1]}) deg",
        f"  samples over {WATCH_DEG} deg: {result['over_watch']}, over {LIMIT_DEG} deg: {result['over_limit']}",
        f"  duty error: worst {result['worst_duty'][0]:.3f} % (sample {result['worst_duty'][1]})",
    ]
    return "\n".join(lines)


def main(folders):
    if not folders:
        sys.exit("usage: quad_yield.py SIGNOFF_SIM_FOLDER...")
    blocks = []
    try:
        for folder in folders:
            for label, samples in read_run(folder).items():
                blocks.append(report(label, folder, summary(samples)))
    except YieldError as error:
        sys.exit(f"quad_yield: {error}")
    print("\n\n".join(blocks))


if __name__ == "__main__":
    main(sys.argv[1:])
