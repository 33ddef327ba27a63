#!/usr/bin/env python3
"""Writes the datasheet's characteristics tables from one run of `signoff run signoff/atamul.toml`.

    python3 doc/datasheet_tables.py RUN_DIR PAGE RUN MODEL_RUN tt=DIR ss_cold=DIR ff_hot=DIR ss_hot=DIR ff_hot_low_supply=DIR

RUN_DIR is the run's folder (build/signoff/atamul), PAGE the datasheet, and RUN the words that name
the run in the page. Each DIR is the folder of `signoff sim signoff/atamul.toml model --corner CORNER
--out DIR`, and MODEL_RUN the words that name those runs. The tables replace what stands in PAGE
between each pair of marker lines below. They are
  - from the model bench runs: the bias and port figures in each range at each corner, and the
    model's parameters and its agreement with the cell at each corner;
  - every row of the specification and of the project at each corner, with its limit, its margin
    (positive when met) and its status, from spec/values.csv and the pending list, followed by how
    the voltage gain row is read;
  - the product error in each range at each corner, by meas/product.tcl on the product bench's
    records of the run;
  - the X feedthrough, the output offset and the G-to-Z feedthrough in each range over the
    mismatch samples, from each sample's figures.
A missing file, row or figure is an error.
"""
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

BEGIN = ".. The tables below are written by doc/datasheet_tables.py from the run named above them."
END = ".. End of the tables written by doc/datasheet_tables.py."
MODEL_BEGIN = ".. The tables below are written by doc/datasheet_tables.py from the model bench runs."
MODEL_END = ".. End of the model bench tables written by doc/datasheet_tables.py."
PORT_BEGIN = ".. The table below is written by doc/datasheet_tables.py from the model bench runs."
PORT_END = ".. End of the port table written by doc/datasheet_tables.py."
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_hot_low_supply"]
ROOT = pathlib.Path(__file__).resolve().parent.parent


def rows_of_configuration():
    """The [[spec]] rows of the limits file and of the project's configuration, in that order."""
    rows = []
    for name in ("signoff/atamul.limits.toml", "signoff/atamul.toml"):
        with open(ROOT / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def pending_keys():
    keys = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def values(run):
    table = {}
    with open(run / "spec/values.csv", newline="") as handle:
        for item in csv.DictReader(handle):
            corner = item["where"].split(",")[0].strip()
            table[(item["row"], corner)] = float(item["value"])
    return table


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"≥ {number(row['min'])}{unit}"
    return f"≤ {number(row['max'])}{unit}"


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out


def row_table(run):
    table = values(run)
    pending = pending_keys()
    lines = []
    for row in rows_of_configuration():
        name = row["name"]
        corners = row.get("corners", CORNERS)
        cells = []
        worst = None
        for corner in CORNERS:
            if corner not in corners:
                cells.append("not judged")
                continue
            if (name, corner) not in table:
                raise SystemExit(f"datasheet_tables: {run}/spec/values.csv has no {name} at {corner}")
            value = table[(name, corner)]
            this = margin(row, value)
            worst = this if worst is None else min(worst, this)
            text = number(value)
            cells.append(f"**{text}**" if this < 0 and not row.get("stretch") else text)
        unit = row.get("unit", "")
        if row.get("stretch"):
            status = "stretch, met" if worst >= 0 else "stretch, missed"
        elif worst >= 0:
            status = "met"
        else:
            status = "missed, pending" if f"atamul:spec:{name}" in pending else "missed"
        kind = f"{row.get('samples')} samples, {row.get('statistic', 'every sample')}" if row.get("samples") else ""
        about = row.get("about", name).replace("|", "\\|")
        lines.append([f"{name}: {about}" + (f" ({kind})" if kind else ""), limit_words(row)] + cells
                     + [f"{number(worst)} {unit}".strip(), status])
    return list_table(["Row", "Limit"] + CORNERS + ["Least margin", "Status"], lines)


def product_table(run):
    lines = []
    for corner in CORNERS:
        folder = run / "spec/product" / corner
        cells = [corner]
        for scale, range_name in (("200e-6", "high"), ("50e-6", "low")):
            arguments = ["err_pct:"]
            for k in ("-1", "-0.5", "0.5", "1"):
                arguments += [scale, str(folder / f"product_{range_name}_{k}.dat")]
            arguments.append("wide_err_pct:")
            for k in ("-2", "2"):
                arguments += [scale, str(folder / f"product_{range_name}_{k}.dat")]
            result = subprocess.run(["tclsh", str(ROOT / "meas/product.tcl")] + arguments,
                                    capture_output=True, text=True)
            if result.returncode:
                raise SystemExit(f"datasheet_tables: meas/product.tcl failed on {folder}: {result.stderr}")
            figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
            cells += [f"{float(figures['err_pct']):.2f} %", f"{float(figures['wide_err_pct']):.2f} %"]
        lines.append(cells)
    return list_table(["Corner", "high, \\|k\\| ≤ 1", "high, k = ±2", "low, \\|k\\| ≤ 1", "low, k = ±2"], lines)


def sample_table(run):
    folders = sorted((run / "spec/feedthrough").glob("tt_sample_*"))
    if not folders:
        raise SystemExit(f"datasheet_tables: no mismatch samples under {run}/spec/feedthrough")
    names = ["ft_200ua_pct", "ft_50ua_pct", "offset_pct", "gz_200ua_pct", "gz_50ua_pct"]
    samples = {name: [] for name in names}
    for folder in folders:
        text = "".join(path.read_text() for path in folder.glob("*.log"))
        figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
        for name in names:
            if name not in figures:
                raise SystemExit(f"datasheet_tables: {folder} has no figure {name}")
            samples[name].append(float(figures[name]))
    words = {"ft_200ua_pct": "X feedthrough, high range", "ft_50ua_pct": "X feedthrough, low range",
             "offset_pct": "output offset at I_X = 0, worse range", "gz_200ua_pct": "G-to-Z feedthrough, high range",
             "gz_50ua_pct": "G-to-Z feedthrough, low range"}
    lines = []
    for name in names:
        data = samples[name]
        mean = sum(data) / len(data)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in data) / (len(data) - 1))
        lines.append([words[name], f"{mean:.2f} %", f"{sigma:.2f} %", f"{mean + 3 * sigma:.2f} %", f"{max(data):.2f} %"])
    return len(folders), list_table(["Figure, % of full scale", "mean", "σ", "mean + 3σ", "largest sample"], lines)


def model_figures(folders):
    """The figures that each corner's model bench printed, from its command log."""
    figures = {}
    for corner in CORNERS:
        log = folders[corner] / "spec/model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"datasheet_tables: no {log}")
        figures[corner] = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}
        if "err_pct" not in figures[corner]:
            raise SystemExit(f"datasheet_tables: {log} has no err_pct")
    return figures


def figure(figures, corner, name):
    if name not in figures[corner]:
        raise SystemExit(f"datasheet_tables: the model bench at {corner} printed no {name}")
    return figures[corner][name]


def port_table(figures):
    items = [("I_B", "model_i_b_{}_ua", "uA", 1), ("I(ibo)", "model_i_bo_{}_ua", "uA", 1),
             ("R_X", "model_r_x_{}_ohm", "Ohm", 0), ("R_G", "model_r_g_{}_ohm", "Ohm", 0),
             ("R_Z (output mirror)", "model_r_z_{}_kohm", "kOhm", 0),
             ("X-to-Z bandwidth, −3 dB", "model_pole_{}_mhz", "MHz", 1),
             ("Y-to-X voltage bandwidth, −3 dB", "y_bw_{}_mhz", "MHz", 1)]
    lines = []
    for words, pattern, unit, digits in items:
        cells = [words]
        for corner in CORNERS:
            for range_name in ("high", "low"):
                cells.append(f"{figure(figures, corner, pattern.format(range_name)):.{digits}f} {unit}")
        lines.append(cells)
    header = ["Quantity"] + [f"{corner}, {range_name}" for corner in CORNERS for range_name in ("high", "low")]
    return list_table(header, lines)


def model_table(figures):
    items = [("I_B", "model_i_b_{}_ua", 1e-6), ("I_BO", "model_i_bo_{}_ua", 1e-6), ("GAIN", "model_gain_{}", 1),
             ("X_OFFSET", "model_x_offset_{}_ua", 1e-6), ("G_OFFSET", "model_g_offset_{}_ua", 1e-6),
             ("L1", "model_l1_{}", 1), ("L3", "model_l3_{}", 1), ("L4", "model_l4_{}", 1), ("L6", "model_l6_{}", 1),
             ("Z_OFFSET", "model_z_offset_{}_ua", 1e-6), ("POLE_HZ", "model_pole_{}_mhz", 1e6),
             ("R_X", "model_r_x_{}_ohm", 1), ("R_G", "model_r_g_{}_ohm", 1), ("R_Z", "model_r_z_{}_kohm", 1e3)]
    lines = []
    for name, pattern, scale in items:
        cells = [name]
        for corner in CORNERS:
            for range_name in ("high", "low"):
                cells.append(f"{figure(figures, corner, pattern.format(range_name)) * scale:.4g}")
        lines.append(cells)
    lines.append(["model.err_pct, % of full scale"] + [
        f"{figure(figures, corner, 'err_' + range_name + '_pct'):.2f}" for corner in CORNERS for range_name in ("high", "low")])
    header = ["Parameter (SI units)"] + [f"{corner}, {range_name}" for corner in CORNERS for range_name in ("high", "low")]
    return list_table(header, lines)


def replace(text, begin, end, lines, page):
    if begin not in text or end not in text:
        raise SystemExit(f"datasheet_tables: {page} lacks the marker line '{begin}' or '{end}'")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + "\n".join([begin, ""] + lines + ["", end]) + tail


def main():
    if len(sys.argv) != 5 + len(CORNERS):
        raise SystemExit("usage: datasheet_tables.py RUN_DIR PAGE RUN MODEL_RUN tt=DIR ss_cold=DIR ff_hot=DIR ss_hot=DIR ff_hot_low_supply=DIR")
    run, page, words, model_words = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3], sys.argv[4]
    folders = {}
    for item in sys.argv[5:]:
        corner, _, folder = item.partition("=")
        if corner not in CORNERS or not folder:
            raise SystemExit(f"datasheet_tables: '{item}' is not CORNER=DIR")
        folders[corner] = pathlib.Path(folder)
    if set(folders) != set(CORNERS):
        raise SystemExit("datasheet_tables: a model bench run at each of " + ", ".join(CORNERS) + " is needed")
    figures = model_figures(folders)
    text = page.read_text()
    text = replace(text, PORT_BEGIN, PORT_END, [f"From {model_words}."] + [""] + port_table(figures), page)
    text = replace(text, MODEL_BEGIN, MODEL_END,
                   [f"The parameters and the model row's figure in each range, from {model_words}:", ""] + model_table(figures), page)
    if BEGIN not in text or END not in text:
        raise SystemExit(f"datasheet_tables: {page} lacks the marker lines")
    count, samples = sample_table(run)
    out = [BEGIN, "", f"Every row at each corner, from {words}. A figure that misses its limit is in bold; the least margin is the limit less the worst figure, negative when missed.", ""]
    out += row_table(run)
    out += ["", "The voltage gain is the secant of each half, from vcm to vcm ± 0.1 V at I_X = 0, and the small-signal gain toward vcm + 0.1 V at 85 C is lower."]
    out += ["", f"The product error in each range, from the product bench's records of the same run (meas/product.tcl over each range's files):", ""]
    out += product_table(run)
    out += ["", f"X feedthrough, output offset and G-to-Z feedthrough over the {count} mismatch samples at tt of the same run (the feedthrough bench's figures of each sample; σ with n − 1):", ""]
    out += samples
    out += ["", END]
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    page.write_text(head + "\n".join(out) + tail)


if __name__ == "__main__":
    main()
