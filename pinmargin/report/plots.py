# Report plots

from pathlib import Path

import numpy as np

from ..ring.extract import degradation_rate


def plot_supply_study(supply_studies, folder: Path) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    # Draw D_rate of both rings and their difference with the fit, one panel a supply
    for study in supply_studies:
        figure, axes = plt.subplots(1, len(study.points), figsize=(4 * len(study.points), 3.4), squeeze=False)
        for axis, point in zip(axes[0], study.points):
            series = point.series.series
            times = series.times_s[1:]
            sensitive = degradation_rate(series.f_sensitive_hz)[1:] * 100
            insensitive = degradation_rate(series.f_insensitive_hz)[1:] * 100
            axis.semilogx(times, sensitive, "o", markersize=3, label="sensitive")
            axis.semilogx(times, insensitive, "s", markersize=3, label="insensitive")
            axis.semilogx(times, sensitive - insensitive, "^", markersize=3, label="difference")
            if point.held is not None:
                grid = np.logspace(np.log10(times[0]), np.log10(times[-1]), 100)
                axis.semilogx(grid, point.held(grid) * point.study.link_per_mv * 100, "-", label="fit, n held")
            axis.set_title(f"{study.kind.upper()} at {point.vdd:g} V")
            axis.set_xlabel("stress time (s)")
            axis.set_ylabel("D_rate (%)")
            axis.grid(True, which="both", alpha=0.3)
        axes[0][0].legend(fontsize=7)
        figure.tight_layout()
        path = folder / f"drate_{study.kind}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)

    # Draw A against supply, fitted and planted
    figure, axis = plt.subplots(figsize=(4.5, 3.4))
    for study in supply_studies:
        supplies = [point.vdd for point in study.points if point.held is not None]
        fitted = [point.held.amplitude for point in study.points if point.held is not None]
        planted = [point.planted_amplitude_mv for point in study.points if point.held is not None]
        axis.loglog(supplies, fitted, "o", label=f"{study.kind.upper()} fitted")
        axis.loglog(supplies, planted, "--", label=f"{study.kind.upper()} planted")
    # Label each simulated supply on the log axis, where the default shows only powers of ten
    supplies = sorted({point.vdd for study in supply_studies for point in study.points if point.held is not None})
    axis.xaxis.set_major_locator(matplotlib.ticker.FixedLocator(supplies))
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.1f"))
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("A (mV/s^n)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    path = folder / "amplitude_vs_supply.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    written.append(path)
    return written
