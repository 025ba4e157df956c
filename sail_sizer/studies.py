import dataclasses
import re
from pathlib import Path

import numpy as np

from . import kit, loop, measure

PAPER = kit.ROOT / "tests" / "fixtures" / "column-pitch-delta-sigma-modulator-paper.txt"
CELL = r"\s*(Ideal|\d+(?:\.\d+)?\s*dB)\s*"
ROW = re.compile(rf"^\|{CELL}\|{CELL}\|\s*(\d+(?:\.\d+)?)\s*dB\s*\|\s*(\d+(?:\.\d+)?)-bit\s*\|(?:\s*\|)*\s*$")
TABLE_ROWS = 12
# the paper's ENOB is (SNR - 1.76) / 6.02 to its last printed digit
ENOB_TOLERANCE = 0.02
HISTOGRAM_AMPLITUDES = (-12.0, -6.0, -2.0)
DITHER_V = 1e-6
SUPPLY = 1.2


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class PaperRow:
    gain1_db: float | None
    gain2_db: float | None
    snr_db: float
    enob_bits: float


def gain_cell(text):
    text = text.strip()
    return None if text == "Ideal" else float(text.split()[0])


def paper_table(path=PAPER):
    """The rows of table 1 of the reference paper, SNR and ENOB against the DC gain of each stage."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no copy of the paper at {path}; `make fixtures` copies it")
    lines = path.read_text(encoding="utf-8").splitlines()
    header = [index for index, line in enumerate(lines)
              if line.startswith("|") and "SNR" in line and "ENOB" in line and "st" in line and "nd" in line]
    if len(header) != 1:
        raise StudyError(f"{path}: found {len(header)} headers of the SNR table, not one")
    rows = []
    for line in lines[header[0] + 1:]:
        if not line.strip():
            break
        if re.fullmatch(r"\|[-|\s:]*", line.strip()):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise StudyError(f"{path}: a row of the SNR table can't be read: {line.strip()!r}")
        row = PaperRow(gain_cell(match.group(1)), gain_cell(match.group(2)), float(match.group(3)),
                       float(match.group(4)))
        if abs((row.snr_db - 1.76) / 6.02 - row.enob_bits) > ENOB_TOLERANCE:
            raise StudyError(f"{path}: the row {line.strip()!r} gives an ENOB that does not follow from its SNR")
        rows.append(row)
    if len(rows) != TABLE_ROWS:
        raise StudyError(f"{path}: the SNR table has {len(rows)} rows, not {TABLE_ROWS}")
    if rows[0].gain1_db is not None or rows[0].gain2_db is not None:
        raise StudyError(f"{path}: the SNR table does not start with the ideal row")
    if any((row.gain1_db is None) != (row.gain2_db is None) for row in rows):
        raise StudyError(f"{path}: a row of the SNR table has one ideal stage only")
    return rows


def snr(coefficients, gain1_db, gain2_db, amplitude_dbfs, vref, seed):
    """SNR of the loop with OTAs of finite gain, its noise power averaged over records with a little dither."""
    conditions = loop.Conditions(vref=vref, first=loop.Integrator(gain_db=gain1_db),
                                 second=loop.Integrator(gain_db=gain2_db))
    rng = np.random.default_rng(seed)
    wave = loop.sine(amplitude_dbfs, vref)
    records = wave + DITHER_V * rng.standard_normal((measure.RECORDS, wave.size))
    run = loop.simulate(records, coefficients, conditions, seed)
    if not run.stable.all():
        raise StudyError(f"the loop runs away with gains of {gain1_db} and {gain2_db} dB")
    return measure.average([measure.bitstream(bits) for bits in run.bits]).snr_db


def gain_study(coefficient_sets, rows, amplitude_dbfs=-6.0, vref=0.6, seed=loop.STUDY_SEED):
    """The model's SNR at each pair of gains of the paper's table, for each named set of coefficients."""
    found = []
    for row in rows:
        values = {name: snr(coefficients, row.gain1_db, row.gain2_db, amplitude_dbfs, vref, seed)
                  for name, coefficients in coefficient_sets.items()}
        found.append((row, values))
    return found


def gain_label(gain_db):
    return "ideal" if gain_db is None else f"{gain_db:g} dB"


def gain_report(found):
    names = list(found[0][1])
    ideal = found[0]
    lines = ["stage 1  stage 2  paper SNR  loss  " + "  ".join(f"{name} SNR  loss" for name in names)]
    for row, values in found:
        text = f"{gain_label(row.gain1_db):>7}  {gain_label(row.gain2_db):>7}  {row.snr_db:9.2f}  " \
               f"{row.snr_db - ideal[0].snr_db:+5.1f}"
        for name in names:
            text += f"  {values[name]:{len(name) + 4}.1f}  {values[name] - ideal[1][name]:+5.1f}"
        lines.append(text)
    return "\n".join(lines) + "\n"


def histogram_runs(design_path, loop_path, corner="tt", amplitudes=HISTOGRAM_AMPLITUDES):
    """The first integrator's output per side about its common mode, from the model with the chosen loop."""
    data, counts, coefficients = loop.read_loop(loop_path)
    goal = loop.targets()
    figures = loop.ota_figures(design_path)
    unit = data["unit"]["capacitance_ff"] * 1e-15
    conditions = loop.corner_conditions(goal, figures["ota1"][corner], figures["ota2"][corner], counts, unit,
                                        kit.corner(corner))
    found = {}
    for level in amplitudes:
        run = loop.simulate(loop.sine(level, goal.vref), coefficients, conditions, loop.STUDY_SEED)
        found[level] = run.v1 / 2
    return found


def histogram_report(found):
    lines = ["input dBFS  peak mV a side  span mV a side  span of the supply  central 99.9 % span"]
    for level, side in found.items():
        span = side.max() - side.min()
        low, high = np.percentile(side, [0.05, 99.95])
        lines.append(f"{level:10.1f}  {np.abs(side).max() * 1e3:14.1f}  {span * 1e3:14.1f}  "
                     f"{span / SUPPLY:17.1%}  {(high - low) / SUPPLY:19.1%}")
    return "\n".join(lines) + "\n"


def plot_histogram(found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    edges = np.linspace(-0.15, 0.15, 121)
    for level, side in found.items():
        counts, _ = np.histogram(side, bins=edges)
        axes.step(edges[:-1] * 1e3, counts / side.size, where="post", label=f"{level:g} dBFS")
    axes.set_xlabel("first integrator output, one side about vcmo (mV)")
    axes.set_ylabel("share of samples")
    secondary = axes.secondary_xaxis("top", functions=(lambda mv: mv / 1e3 / SUPPLY * 100,
                                                       lambda percent: percent / 100 * SUPPLY * 1e3))
    secondary.set_xlabel("per cent of the 1.2 V supply")
    axes.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_gain(found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(found[0][1])
    labels = ["ideal" if row.gain1_db is None else f"{row.gain1_db:g}/{row.gain2_db:g}" for row, _ in found]
    positions = np.arange(len(found))
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(positions, [row.snr_db - found[0][0].snr_db for row, _ in found], "o-", label="paper, table 1")
    for name in names:
        axes.plot(positions, [values[name] - found[0][1][name] for _, values in found], "s--", label=f"model, {name}")
    axes.set_xticks(positions, labels, rotation=45, fontsize=8)
    axes.set_xlabel("DC gain of the first and second OTA (dB)")
    axes.set_ylabel("SNR less the ideal row (dB)")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
