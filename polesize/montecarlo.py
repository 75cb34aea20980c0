"""Mismatch samples of a signoff bench run: figures per sample, their spread and histograms."""

import math
import re
from pathlib import Path

import numpy as np

from .spice import NUMBER

FIGURES = ("cm_error_mv", "offset_mv")
SAMPLE = re.compile(r"_sample_(\d+)$")


class MonteCarloError(Exception):
    pass


def sample_folders(folder):
    """Run folders of the mismatch samples under a bench's folder, by sample number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"{folder}: no such folder")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.search(path.name)
        if match and path.is_dir():
            number = int(match.group(1))
            if number in found:
                raise MonteCarloError(f"{folder}: sample {number} appears twice ({found[number].name}, {path.name}); "
                                      "read one sweep point at a time")
            found[number] = path
    if not found:
        raise MonteCarloError(f"{folder}: no sample folders (*_sample_N)")
    return dict(sorted(found.items()))


def logged(path, names):
    """The 'name = number' figures of a run log; every name must be printed once, as a finite number."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no such log") from None
    figures = {}
    for name in names:
        lines = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text)
        if not lines:
            raise MonteCarloError(f"{path}: no '{name} = number' line")
        if len(lines) > 1:
            raise MonteCarloError(f"{path}: {name} is printed {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]) or not math.isfinite(float(lines[0])):
            raise MonteCarloError(f"{path}: '{name} = {lines[0]}' is not a finite number")
        figures[name] = float(lines[0])
    return figures


def read(folder, names=FIGURES):
    """Figures of every sample, as {name: array} in sample order, and the sample numbers."""
    folders = sample_folders(folder)
    rows = [logged(path / "run.log", names) for path in folders.values()]
    return list(folders), {name: np.array([row[name] for row in rows]) for name in names}


def spread(samples, values):
    """Mean, standard deviation (n - 1) and the sample farthest from zero, of one figure."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} sample(s); a spread needs two or more")
    worst = int(np.argmax(np.abs(values)))
    return {
        "count": len(values),
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)),
        "least": float(np.min(values)),
        "greatest": float(np.max(values)),
        "worst": float(values[worst]),
        "worst_sample": samples[worst],
    }


def report(samples, figures, source):
    lines = [f"written by polesize mc-report from {source}", ""]
    lines.append("| figure | samples | mean | sigma | least | greatest | farthest from zero | its sample |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for name, values in figures.items():
        row = spread(samples, values)
        lines.append(f"| {name} | {row['count']} | {row['mean']:.3f} | {row['sigma']:.3f} | {row['least']:.3f} | "
                     f"{row['greatest']:.3f} | {row['worst']:.3f} | {row['worst_sample']} |")
    return "\n".join(lines) + "\n"


def histograms(samples, figures, source, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(figures), figsize=(5.5 * len(figures), 4.2), dpi=100, layout="constrained")
    for axis, (name, values) in zip(np.atleast_1d(axes), figures.items()):
        row = spread(samples, values)
        axis.hist(values, bins=max(10, int(math.sqrt(len(values)))), color="tab:blue", alpha=0.8)
        axis.axvline(row["mean"], color="black", linewidth=1)
        axis.set_xlabel(name)
        axis.set_ylabel("samples")
        axis.set_title(f"mean {row['mean']:.2f}, sigma {row['sigma']:.2f}, worst {row['worst']:.2f} "
                       f"(sample {row['worst_sample']})", fontsize=9)
    figure.suptitle(f"{len(samples)} mismatch samples, {source}", fontsize=9)
    figure.savefig(path)
    plt.close(figure)
