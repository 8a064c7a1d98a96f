"""Phase-noise plot by source"""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .report import GRID, LABELS, SOURCES  # noqa: E402


def phase_noise_by_source(row, path, title):
    """Output phase noise L(f) (dBc/Hz) of each source and the total, 10 kHz to 100 MHz."""
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for key in SOURCES:
        ax.semilogx(GRID, 10 * np.log10(row["spectra"][key] / 2), lw=1.2,
                    label=f"jitter_{key}_ps {row['share'][key] * 1e12:.2f}: {LABELS[key]}")
    total = sum(row["spectra"].values())
    ax.semilogx(GRID, 10 * np.log10(total / 2), "k", lw=2, label=f"total ({row['total'] * 1e12:.2f} ps rms)")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
