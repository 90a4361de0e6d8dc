# Ring study report

from pathlib import Path

N_TOLERANCE = 0.02


def _format(value, digits=4):
    return "failed" if value is None else f"{value:.{digits}f}"


def _conditions(config: dict) -> list[str]:
    ring, bti = config["ring"], config["bti"]
    return [
        "## Conditions",
        "",
        f"The rings have {ring['stages']} stages and are timed with a {ring['step_ps']} ps step, "
        f"{ring['measure_periods']} periods after {ring['settle_periods']} periods of settling. "
        f"The planted law is A(V) t^n (Vov/V)^m with m = {bti['voltage_exponent']}, set to "
        f"{bti['nbti_shift_mv']} mV (NBTI) and {bti['pbti_shift_mv']} mV (PBTI) after {bti['reference_years']} years "
        f"of DC stress at {bti['reference_vdd']} V. The series has t = 0 and {ring['series_points']} times from "
        f"{ring['series_first_s']:g} s to {ring['series_last_s']:g} s, stressed and measured at the study supply and "
        f"{ring['stress_temp']} C. Each time point carries a supply offset within "
        f"{ring['wobble_vdd_fraction'] * 100:g}% and a temperature offset within {ring['wobble_temp_k']:g} K, "
        f"drawn with seed {config['seed']} and shared by both rings of a pair and by the planted n.",
        "",
    ]


def _link_table(studies) -> list[str]:
    lines = [
        "## First-order link",
        "",
        "| ring | supply | rail pin | stressed device (Vov) | fresh frequency | S | departure from linear | enable device of the insensitive ring |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for study in studies:
        stressed = ", ".join(f"{name} ({study.overdrives['sensitive'][name]:.3f} V)" for name in study.stressed)
        lines.append(
            f"| {study.kind.upper()} | {study.condition.vdd:g} V | {study.rail_pin} | {stressed} | "
            f"{study.link_frequencies_hz[0] * 1e-9:.4f} GHz | {study.link_per_mv * 100:.4f} %/mV | "
            f"{study.link_nonlinearity * 100:.2f}% up to {max(study.link_shifts_mv):g} mV | "
            f"{study.enable_device}: {study.enable_link_per_mv * 100:.4f} %/mV |")
    return lines + [""]


def _recovery_table(studies) -> list[str]:
    lines = [
        "## Recovered n at the stress supply",
        "",
        "The ring pair divides D_sensitive - D_insensitive by S and fits A t^n + B. The sensitive ring alone divides "
        "its own D_rate by S. The last column compares the fitted and the planted shift at the last stress time.",
        "",
        "| ring | planted n | fitted n | n error | sensitive ring alone, n | its n error | shift at the last time |",
        "|---|---|---|---|---|---|---|",
    ]
    for study in studies:
        for result in study.series:
            fit = result.fit
            recovery = result.shift_recovery_error
            lines.append(
                f"| {study.kind.upper()} | {result.n_planted:.4f} | "
                f"{_format(fit.n if fit else None)} ± {_format(fit.n_error if fit else None)} | "
                f"{_format(result.n_error)} | {_format(result.single.n if result.single else None)} | "
                f"{_format(result.single_n_error)} | "
                f"{'failed' if recovery is None else f'{recovery * 100:+.2f}%'} |")
    lines.append("")
    for study in studies:
        least = study.figures().get("single_ring_n_error_min")
        lines.append(f"The least n error of the {study.kind.upper()} sensitive ring alone is {_format(least)}.")
    return lines + [""]


def _supply_tables(supply_studies, config) -> list[str]:
    lines = [
        "## Voltage dependence",
        "",
        "At each supply the series of the calibration n is fitted twice: with n free, and with n held at its value "
        "from the stress supply, as the ring paper does for its voltage dependence (section V.B). A relative is the "
        "held-n amplitude over its value at the stress supply (the form of the ring paper's Table II).",
        "",
    ]
    for study in supply_studies:
        top = max(point.vdd for point in study.points) if study.points else None
        top_held = study.point(top).held.amplitude if top and study.point(top).held else None
        top_planted = study.point(top).planted_amplitude_mv if top else None
        lines += [
            f"### {study.kind.upper()}, planted n = {study.n_planted:.4f}, n held at {study.n_held:.4f}",
            "",
            "| supply | free n | free n error | free A (mV/s^n) | held A (mV/s^n) | held B (mV) | planted A | A error | A relative | planted relative |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for point in study.points:
            free, held = point.free, point.held
            relative = held.amplitude / top_held if held and top_held else None
            error = (held.amplitude / point.planted_amplitude_mv - 1) * 100 if held else None
            lines.append(
                f"| {point.vdd:g} V | {_format(free.n if free else None)} ± {_format(free.n_error if free else None)} | "
                f"{_format(abs(free.n - study.n_planted) if free else None)} | "
                f"{_format(free.amplitude if free else None)} | "
                f"{_format(held.amplitude if held else None)} ± {_format(held.amplitude_error if held else None)} | "
                f"{_format(held.offset if held else None, 3)} | {point.planted_amplitude_mv:.4f} | "
                f"{'failed' if error is None else f'{error:+.1f}%'} | {_format(relative, 3)} | "
                f"{point.planted_amplitude_mv / top_planted:.3f} |")
        lines.append("")
        misses = [point for point in study.points if point.free and abs(point.free.n - study.n_planted) > N_TOLERANCE]
        for point in misses:
            lines.append(f"At {point.vdd:g} V the free fit misses n by {abs(point.free.n - study.n_planted):.4f}, "
                         f"more than {N_TOLERANCE}. The locked rows judge n at the stress supply only.")
        if misses:
            lines.append("")
        if study.m is not None:
            lines.append(f"The voltage exponent fitted through the held-n amplitudes is m = {study.m:.3f} "
                         f"(planted {config['bti']['voltage_exponent']}).")
        for failure in study.failures:
            lines.append(f"Failed: {failure}.")
        lines.append("")
    return lines


def _calibration_lines(calibration, config, path) -> list[str]:
    bti = config["bti"]
    years, vdd = bti["reference_years"], bti["reference_vdd"]
    lines = [
        "## Calibration",
        "",
        f"`{path}` holds n, m and A(V) of each BTI kind. The table rebuilds the {years}-year DC shift at "
        f"{vdd} V and full overdrive from that file and compares it with the planted shift.",
        "",
        "| kind | n | m | A at the reference supply (mV/s^n) | rebuilt shift | planted shift | error |",
        "|---|---|---|---|---|---|---|",
    ]
    for kind in ("nbti", "pbti"):
        entry = calibration[kind]
        rebuilt = calibration.dc_shift_mv(kind, years, vdd, vdd)
        planted = bti[f"{kind}_shift_mv"]
        lines.append(f"| {kind.upper()} | {entry.n:.4f} | {entry.m:.3f} | {entry.amplitude_ref_mv:.4f} | "
                     f"{rebuilt:.2f} mV | {planted:g} mV | {(rebuilt / planted - 1) * 100:+.1f}% |")
    return lines + [""]


def _inverter_lines(inverter, config) -> list[str]:
    figures = inverter.figures()
    return [
        "## Inverter check",
        "",
        f"INVx1_ASAP7_75t_R at {config['inverter']['vdd']} V and {config['inverter']['temp']} C, with a PMOS shift "
        f"of {inverter.dvtp_mv:g} mV.",
        "",
        "| fresh maximum-gain point | movement | beta_n / beta_p | dVTP / (1 + sqrt(beta_n / beta_p)) | error |",
        "|---|---|---|---|---|",
        f"| {inverter.switch_fresh_v * 1e3:.2f} mV | {figures['shift_mv']:.2f} mV | {inverter.beta_ratio:.3f} | "
        f"{figures['predicted_mv']:.2f} mV | {figures['shift_error_pct']:.2f}% |",
        "",
    ]


def write_ring_report(path: Path, identity: dict, runner, elapsed_s: float, cpu_s: float, config: dict, link_studies,
                      top_studies, supply_studies, calibration, calibration_path, inverter, plots) -> None:
    lines = [
        "# Ring study and calibration",
        "",
        f"This file is generated by `{identity['command']}`; edit the generator, not the file.",
        f"It was made at commit {identity['commit']} on {identity['date']} ({identity['machine']}, "
        f"{runner.jobs} ngspice workers, {runner.simulator.version}). The run took {elapsed_s:.0f} s wall time and "
        f"{cpu_s:.0f} CPU-seconds of ngspice, simulated {runner.simulated} decks and read {runner.cached} from the "
        "cache.",
        "",
    ]
    lines += _conditions(config)
    lines += _link_table(link_studies)
    lines += _recovery_table(top_studies)
    lines += _supply_tables(supply_studies, config)
    if calibration is not None:
        lines += _calibration_lines(calibration, config, calibration_path)
    if inverter is not None:
        lines += _inverter_lines(inverter, config)
    if plots:
        lines += ["## Plots", "", "The run leaves these plots, which are not committed:", ""]
        lines += [f"- `{plot}`" for plot in plots] + [""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
