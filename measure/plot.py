"""PNG of a lock transient for the documents."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .lock import phase_errors  # noqa: E402


def lock_transient_png(ref, fb, path, title="Lock transient", window=20e-12):
    """Phase error t_FB - t_REF at each reference cycle against time, with the ±window band."""
    times, errors = phase_errors(ref, fb)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.axhspan(-window * 1e12, window * 1e12, color="0.9", label=f"lock window ±{window * 1e12:g} ps")
    axes.plot(times * 1e9, errors * 1e12, ".-", color="C0", markersize=3, linewidth=0.8)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8, frameon=False)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path
