from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.sweeps import COUNT_V


def inl(inputs, outputs, range_, corner, folder):
    """Deviation from the end-point line against input."""
    inputs = np.asarray(inputs)
    outputs = np.asarray(outputs)
    line = outputs[0] + (outputs[-1] - outputs[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    if range_ == "fast":
        deviation, unit = (outputs - line) / COUNT_V["fast"], "LSB"
    else:
        deviation, unit = (outputs - line) * 1e6, "uV"
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(inputs * 1e3, deviation, marker=".")
    axes.set_xlabel("input (mV)")
    axes.set_ylabel(f"INL ({unit})")
    axes.set_title(f"{range_} range INL, end-point line, model at {corner}")
    return save(figure, axes, Path(folder) / f"inl_{range_}_{corner}.png")


def nmrr(frequencies, rejection_db, corner, folder):
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(frequencies, rejection_db)
    axes.set_xlabel("interferer frequency (Hz)")
    axes.set_ylabel("NMRR (dB)")
    axes.set_title(f"slow range, 10 mV on full scale, model at {corner}")
    return save(figure, axes, Path(folder) / f"nmrr_{corner}.png")


def save(figure, axes, path):
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
