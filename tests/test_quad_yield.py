import csv
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "quad_yield.py"

spec = importlib.util.spec_from_file_location("quad_yield", SCRIPT)
quad_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quad_yield)


def beyond(mean, sigma, limit=3.0):
    # one normal departure outside +-limit
    tail = lambda x: 0.5 * math.erfc(x / math.sqrt(2))  # noqa: E731
    return tail((limit - mean) / sigma) + tail((limit + mean) / sigma)


def independent_share(means, sigmas, limit=3.0):
    inside = 1.0
    for mean, sigma in zip(means, sigmas):
        inside *= 1 - beyond(mean, sigma, limit)
    return 1 - inside


def exact_samples(count, mean, covariance, seed=7):
    # normal draws recoloured so that their own mean and covariance are exactly the given ones
    draws = np.random.default_rng(seed).standard_normal((count, len(mean)))
    draws -= draws.mean(axis=0)
    draws = draws @ np.linalg.inv(np.linalg.cholesky(np.cov(draws, rowvar=False))).T
    return draws @ np.linalg.cholesky(covariance).T + mean


def write_run(folder, groups):
    # a signoff sim folder: values.csv and one post.log a sample, as the divider bench prints them
    rows = []
    for label, departures in groups.items():
        folded = []
        for number, sample in enumerate(departures, start=1):
            sample = np.round(sample, 4)
            phase = float(np.max(np.abs(sample)))
            folded.append(phase)
            run = folder / "spec" / "divider" / re.sub(r"[^\w.+-]", "_", f"{label} sample {number}")
            run.mkdir(parents=True)
            lines = [f"phase_error_deg = {phase:.4f}", "duty_error_pct = 0.4000"]
            lines += [f"departure_{name}_deg = {value:.4f}" for name, value in zip(quad_yield.DEPARTING, sample)]
            (run / "post.log").write_text("\n".join(lines) + "\n")
        mean, sigma = np.mean(folded), np.std(folded, ddof=1)
        where = f"{label}, 3sigma of {len(folded)} samples"
        rows += [[quad_yield.FOLDED_ROW, where, mean - 3 * sigma, "deg", "layout"],
                 [quad_yield.FOLDED_ROW, where, mean + 3 * sigma, "deg", "layout"]]
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([["qbuf_power", "tt", 10.4, "mW", "layout"]] + rows)


def run(*folders):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], cwd=ROOT, capture_output=True, text=True)
    shares = {label: float(share) for label, share in
              re.findall(r"(?ms)^(\S.*?), \d+ samples .*?share beyond 3.0 deg: ([\d.]+) %", done.stdout)}
    return done.returncode, shares, done.stdout, done.stderr


# share of the fitted normal

def test_share_of_independent_departures():
    means, sigmas = (0.2, -0.1, 0.0), (1.0, 0.9, 1.1)
    share, error = quad_yield.share_beyond(np.array(means), np.diag(np.square(sigmas)))
    known = independent_share(means, sigmas)
    assert error == pytest.approx(math.sqrt(known * (1 - known) / quad_yield.DRAWS), rel=0.05)
    assert abs(share - known) < 4 * error


def test_share_counts_correlated_departures_once():
    # ck180 follows ck90 exactly, so the pair is one departure
    covariance = np.array([[1.0, 1.0, 0.0], [1.0, 1.0, 0.0], [0.0, 0.0, 0.64]])
    share, error = quad_yield.share_beyond(np.zeros(3), covariance)
    known = independent_share((0.0, 0.0), (1.0, 0.8))
    assert abs(share - known) < 4 * error


def test_share_is_repeatable():
    covariance = np.diag([1.0, 1.0, 1.0])
    assert quad_yield.share_beyond(np.zeros(3), covariance) == quad_yield.share_beyond(np.zeros(3), covariance)


# whole script

def test_script_known_share(tmp_path):
    fits = {"tt": (np.array([0.3, -0.2, 0.1]), np.array([1.0, 0.8, 0.9])),
            "ss_hot temp=-40 vdd=1.71": (np.array([0.6, 0.0, -0.4]), np.array([0.7, 0.9, 0.8]))}
    write_run(tmp_path, {label: exact_samples(60, means, np.diag(np.square(sigmas)), seed=len(label))
                         for label, (means, sigmas) in fits.items()})
    code, shares, output, error = run(tmp_path)
    assert code == 0, error
    assert set(shares) == set(fits)
    for label, (means, sigmas) in fits.items():
        known = independent_share(means, sigmas)
        # four sigma of the draws, and 1 % for the rounding of the samples and of the share
        assert abs(shares[label] / 100 - known) < 4 * math.sqrt(known * (1 - known) / quad_yield.DRAWS) + 0.01 * known
    assert "samples over 2.5 deg" in output


def test_script_reads_correlations(tmp_path):
    covariance = np.array([[1.0, 0.6, 0.5], [0.6, 0.81, 0.4], [0.5, 0.4, 1.0]])
    write_run(tmp_path, {"tt": exact_samples(50, np.zeros(3), covariance)})
    result = quad_yield.summary(quad_yield.read_run(tmp_path)["tt"])
    assert result["sigma"] == pytest.approx([1.0, 0.9, 1.0], abs=2e-4)
    assert result["correlation"][0, 1] == pytest.approx(0.6 / 0.9, abs=1e-3)
    assert result["correlation"][1, 2] == pytest.approx(0.4 / 0.9, abs=1e-3)


def test_script_missing_table_fails(tmp_path):
    write_run(tmp_path, {"tt": exact_samples(20, np.zeros(3), np.eye(3))})
    (tmp_path / "spec" / "values.csv").unlink()
    code, shares, _, error = run(tmp_path)
    assert code != 0
    assert "values.csv is missing" in error
    assert not shares


def test_script_garbled_table_fails(tmp_path):
    write_run(tmp_path, {"tt": exact_samples(20, np.zeros(3), np.eye(3))})
    path = tmp_path / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace(",deg", "x,deg")
    path.write_text("\n".join(lines) + "\n")
    code, shares, _, error = run(tmp_path)
    assert code != 0
    assert "garbled" in error
    assert not shares


def test_script_table_without_samples_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nqbuf_power,tt,10.4,mW,layout\n")
    code, _, _, error = run(tmp_path)
    assert code != 0
    assert "no quadrature_phase_3sigma row" in error


def test_script_missing_sample_fails(tmp_path):
    write_run(tmp_path, {"tt": exact_samples(20, np.zeros(3), np.eye(3))})
    (tmp_path / "spec" / "divider" / "tt_sample_7" / "post.log").unlink()
    code, shares, _, error = run(tmp_path)
    assert code != 0
    assert "tt_sample_7/post.log is missing" in error
    assert not shares


def test_script_garbled_sample_fails(tmp_path):
    write_run(tmp_path, {"tt": exact_samples(20, np.zeros(3), np.eye(3))})
    path = tmp_path / "spec" / "divider" / "tt_sample_3" / "post.log"
    path.write_text(path.read_text().replace("departure_ck180_deg = ", "departure_ck180_deg = x"))
    code, _, _, error = run(tmp_path)
    assert code != 0
    assert "tt_sample_3/post.log is garbled" in error


def test_script_sample_without_departures_fails(tmp_path):
    write_run(tmp_path, {"tt": exact_samples(20, np.zeros(3), np.eye(3))})
    path = tmp_path / "spec" / "divider" / "tt_sample_5" / "post.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "ck270" not in line) + "\n")
    code, _, _, error = run(tmp_path)
    assert code != 0
    assert "prints no departure_ck270_deg" in error


def test_script_other_samples_than_the_table_fail(tmp_path):
    write_run(tmp_path, {"tt": exact_samples(20, np.zeros(3), np.eye(3))})
    path = tmp_path / "spec" / "divider" / "tt_sample_2" / "post.log"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["phase_error_deg = 2.9000", lines[1], "departure_ck90_deg = 2.9000",
                               "departure_ck180_deg = 0.0000", "departure_ck270_deg = 0.0000"]) + "\n")
    code, _, _, error = run(tmp_path)
    assert code != 0
    assert "the table" in error
