"""The datasheet's model plots: the sine record's spectrum and the ramp's INL and DNL."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import RECORD, SAMPLE_RATE, codes_of, power_spectrum  # noqa: E402


def spectrum(record, figures, title, path):
    codes = codes_of(record, RECORD)
    power = power_spectrum(codes)
    dbfs = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
    frequency = np.arange(len(power)) * SAMPLE_RATE / RECORD / 1e3
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(frequency[1:], dbfs[1:], linewidth=0.5, color="tab:blue")
    ax.set_xlim(0, SAMPLE_RATE / 2e3)
    ax.set_ylim(-130, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("power (dB of the tone)")
    ax.set_title(title, fontsize=9)
    text = f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB, ENOB {figures['enob']:.2f}, {figures['fin_khz']:.1f} kHz"
    ax.text(0.02, 0.95, text, transform=ax.transAxes, fontsize=8, va="top")
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def linearity(figures, title, path):
    codes = np.arange(1, len(figures["dnl"]) + 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.8), dpi=100, sharex=True)
    top.plot(codes, figures["inl"], linewidth=0.6, color="tab:blue")
    top.set_ylabel("INL (LSB)")
    top.set_title(title, fontsize=9)
    bottom.plot(codes, figures["dnl"], linewidth=0.4, color="tab:red")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for ax, name in ((top, "inl_lsb"), (bottom, "dnl_lsb")):
        ax.set_ylim(-1, 1)
        ax.grid(True, linewidth=0.3)
        ax.text(0.02, 0.9, f"largest {figures[name]:.3f} LSB", transform=ax.transAxes, fontsize=8, va="top")
    bottom.set_xlim(0, 1023)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
