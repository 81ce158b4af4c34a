"""Datasheet: doc/datasheet.md from the figures of one signoff run of both configurations."""

import argparse
import csv
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from .converter import CLOCK_NS, WAKE_CYCLES
from .static import INPUTS, LSB, line_error

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "fs_hot")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")

# where each row's figure comes from
SOURCE = {
    "convert": "transistors, extracted core",
    "static": "transistors, extracted core",
    "wake": "transistors, extracted core",
    "reference": "transistors, extracted core",
    "power": "transistors, extracted core",
    "powerdown": "transistors, extracted core",
    "noise": "transistors, schematic (.noise estimate)",
    "offset": "transistors, schematic",
    "sndr": "model",
    "inl": "model",
    "agree": "model against transistors, extracted core",
    "logic": "RTL (cocotb and Icarus)",
    "setup": "routed controller (OpenROAD)",
    "hold": "routed controller (OpenROAD)",
    "drc": "routed controller (OpenROAD)",
    "logic_power": "routed controller (OpenROAD)",
}

PORTS = [
    ("vinp, vinn", "analog in", "input, +-1.2 V differential at 0.6 V common mode, through the source's 50 ohm"),
    ("vrefp", "analog in", "reference, 1.2 V; Vrefn is vss"),
    ("ibias", "analog in", "10 uA +-20 % into the cell, settled at most 0.8 us after en rises and on while en or busy is high"),
    ("clk", "digital in", "16 MHz, high for 45 to 55 % of the period, 16 cycles a conversion"),
    ("rst_n", "digital in", "asynchronous reset, low active"),
    ("en", "digital in", "enable, synchronised inside; a frame in which en falls ends without done, and code keeps its "
     "last value; must be driven, as the analog blocks' enable is en or busy"),
    ("code[9:0]", "digital out", "result, offset binary, held until the next done"),
    ("done", "digital out", "one cycle high when code is new"),
    ("busy", "digital out", "high while frames run; keep the bias on while it is high"),
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
]

CONDITIONS = [
    ("supply vdd", "1.62", "1.8", "1.98", "V"),
    ("temperature", "-40", "27", "85", "C"),
    ("reference vrefp", "", "1.2", "", "V"),
    ("bias current", "8", "10", "12", "uA"),
    ("bias settled after en rises", "", "", "0.8", "us"),
    ("clock high, share of the period", "45", "50", "55", "%"),
    ("clock", "", "16", "", "MHz"),
    ("conversion rate", "", "1", "", "MS/s"),
    ("input range, differential", "-1.2", "", "1.2", "V"),
    ("input common mode", "", "0.6", "", "V"),
]

CHANGES = [
    ("MIM capacitors (cap_mim_m3_1) in place of metal-oxide-metal capacitors",
     "the kit characterises the MIM capacitor's matching, so the array's mismatch is drawn unit by unit in the "
     "benches and the model. The 2 x 2 um unit, about 9.2 fF, keeps each unit's mismatch near 0.22 % and kT/C on "
     "the 9.5 pF of each side's top plate near 0.03 LSB, which leaves the noise budget to the comparator."),
    ("a synchronous 16-cycle controller in place of the asynchronous loop",
     "the housekeeping channel runs at 1 MS/s from the chip's 16 MHz clock, so one synthesisable state machine on "
     "sky130_fd_sc_hd times every phase from one edge and goes through the stock flow; the asynchronous loop's speed "
     "is not needed."),
    ("the preamplifier is power-gated",
     "the channel converts in short bursts and sleeps between them; the preamplifier's static current is most of "
     "the analog power, so it and its bias run only while en or busy is high."),
    ("the 1.8 V supply",
     "SKY130's core devices run at 1.8 V, and the reference is 1.2 V. With the input past full scale the front end "
     "passes the devices' 1.98 V limit at ff_hot, as the open items give."),
    ("bottom-plate sampling on a separate Cs with x near ground",
     "the array's top plates are reset to vss and released before the input switch opens, so the sampling instant's "
     "charge injection does not depend on the input, and x stays between about 0 and 0.6 V through the conversion."),
    ("a PMOS-input comparator",
     "with x near ground, a PMOS pair under NMOS diode loads keeps every device saturated at both ends of the "
     "conversion's common mode, at every corner; the StrongARM latch has a PMOS pair for the same reason."),
]


class DatasheetError(RuntimeError):
    pass


def read_values(spec_dir):
    """Rows of spec/values.csv: {row: [(where, value, unit)]}."""
    path = spec_dir / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}: run signoff first")
    rows = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError) as error:
                raise DatasheetError(f"unreadable line in {path}: {record}") from error
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def bench_figures(spec_dir, bench):
    """Figures a bench printed, by corner: {corner: {name: value}}."""
    figures = {}
    for log in sorted((spec_dir / bench).glob("*/*.log")):
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
        figures.setdefault(log.parent.name, {}).update(found)
    return figures


def worst(values, limit_max=None, limit_min=None):
    """The value nearest its limit, or the largest magnitude where the row has none."""
    if not values:
        raise DatasheetError("no values to pick a worst from")
    if limit_max is not None and limit_min is not None:
        return max(values, key=lambda v: max(v - limit_max, limit_min - v))
    if limit_max is not None:
        return max(values)
    if limit_min is not None:
        return min(values)
    return max(values, key=abs)


def limits(table):
    """Limits of the specification's rows from the locked limits file."""
    import tomllib

    locked = tomllib.loads(table.read_text())
    return {row["name"]: row for row in locked.get("spec", [])}


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return "measured"


def results_table(rows, locked):
    lines = ["| row | limit | worst | unit | where | from | status |", "|---|---|---|---|---|---|---|"]
    for name, row in locked.items():
        unit = row.get("unit", "")
        found = rows.get(name)
        if not found:
            status = "not measured (stretch)" if row.get("stretch") else "not measured"
            lines.append(f"| {name} | {limit_text(row)} |  | {unit} |  | {SOURCE.get(name, '')} | {status} |")
            continue
        values = [value for _, value, _ in found]
        figure = worst(values, row.get("max"), row.get("min"))
        where = next(w for w, v, _ in found if v == figure)
        met = (row.get("max") is None or figure <= row["max"]) and (row.get("min") is None or figure >= row["min"])
        if row.get("max") is None and row.get("min") is None:
            status = "measured"
        else:
            status = "met" if met else "missed"
        status += " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name} | {limit_text(row)} | {figure:.4g} | {unit} | {where} | {SOURCE.get(name, '')} | {status} |")
    return "\n".join(lines)


def transfer_plot(static, path):
    """Error of each static input after the line fit, at every corner."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .static import input_name

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        found = static.get(corner)
        if not found:
            continue
        codes = [found.get(f"code_{input_name(vd)}") for vd in INPUTS]
        if None in codes:
            raise DatasheetError(f"static at {corner} printed no code for every input")
        error, slope, offset = line_error(INPUTS, codes)
        residual = (np.asarray(INPUTS) - (offset + slope * np.asarray(codes, dtype=float))) / LSB
        axes.plot(INPUTS, residual, marker="o", label=f"{corner} ({error:.2f})")
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.axhline(-1, color="grey", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error after fit (LSB)")
    axes.set_ylim(-1.2, 1.2)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def pending_items(path):
    items = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("  ")
            items.append((key.strip(), reason.strip()))
    return items


def write(build, run, out, plots):
    """plots: the folder of the committed plots; transfer.png is written beside out."""
    spec_dir = build / "camber-sar" / "spec"
    rows = read_values(spec_dir)
    locked = limits(ROOT / "signoff" / "camber-sar.limits.toml")
    cdac_report = build / "cdac" / "report.json"
    if not cdac_report.is_file():
        raise DatasheetError(f"no {cdac_report}: run signoff on signoff/cdac.toml first")
    cdac = json.loads(cdac_report.read_text())

    power = bench_figures(spec_dir, "power").get("tt", {})
    flow = next(iter(bench_figures(spec_dir, "flow").values()), {})
    model = bench_figures(spec_dir, "model")
    static = bench_figures(spec_dir, "static")
    for name in ("p_vdd_uw", "p_ref_uw", "p_uw"):
        if name not in power:
            raise DatasheetError(f"the power bench printed no {name}")

    out.parent.mkdir(parents=True, exist_ok=True)
    transfer_plot(static, out.parent / "transfer.png")
    images = {name: plots / name for name in ("spectrum.png", "inl.png", "cdac_layout.png", "controller_layout.png")}
    missing = [str(path) for path in images.values() if not path.is_file()]
    if missing:
        raise DatasheetError(f"plots missing: {', '.join(missing)}")
    link = {name: os.path.relpath(path, out.parent) for name, path in images.items()}

    core_area = cdac["figures"].get("cdac.area_um2")
    if core_area is None:
        raise DatasheetError("the cdac run gave no area")

    text = []
    text.append("# camber-sar datasheet\n")
    text.append(f"Written by `make datasheet` (camber/datasheet.py) from the figures of the {run}. "
                "Each figure says whether it comes from the model, the schematic or the extracted layout.\n")
    text.append("camber-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard IP on SKY130 for the housekeeping "
                "channel of a power-management chip. It converts rail, current-sense and die-temperature voltages in "
                "short bursts and sleeps between them. Its capacitor array uses switchback switching: the MSB's bottom "
                "plates are precharged to Vrefp while tracking, the first decision switches nothing, and each later "
                "decision switches one capacitor on one side, so the comparator's common mode falls once and climbs "
                "back. A synchronous controller runs each conversion in 16 cycles of a 16 MHz clock.\n")

    text.append("## Ports\n")
    text.append("| port | kind | function |\n|---|---|---|")
    text.extend(f"| {name} | {kind} | {function} |" for name, kind, function in PORTS)
    text.append("")

    # en taken at the next fall and synchronised over two more: busy rises at the second or third fall after en
    first_done = (18 + WAKE_CYCLES, 19 + WAKE_CYCLES)
    text.append(f"en is synchronised in two clock cycles, and busy rises at the second or third falling edge after en. "
                f"The first frame after en tracks for {WAKE_CYCLES} cycles more than the others, so that its decisions "
                f"come with the host's bias settled even where it arrives 0.8 us after en, and its done comes "
                f"{first_done[0]} to {first_done[1]} cycles ({first_done[0] * CLOCK_NS / 1000:.2f} to "
                f"{first_done[1] * CLOCK_NS / 1000:.2f} us) after en; each later frame takes 16 cycles.\n")

    text.append("## Operating conditions\n")
    text.append("| quantity | min | typ | max | unit |\n|---|---|---|---|---|")
    text.extend(f"| {name} | {low} | {typ} | {high} | {unit} |" for name, low, typ, high, unit in CONDITIONS)
    text.append("\nThe corners judged are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), "
                "ff_hot (1.98 V, 85 C) and fs_hot (1.62 V, 85 C), with the passives high at the slow corners and "
                "low at the fast one.\n")

    text.append("## Results\n")
    text.append(f"The specification's rows, as signoff judged them in the {run}. Worst is over every corner the "
                "row names; \"extracted core\" means the capacitor array is the C-only extraction of its layout and "
                "the other blocks are transistor schematics with estimated wire loads.\n")
    text.append(results_table(rows, locked))
    text.append("")

    text.append("## Power\n")
    text.append("| part | uW | from |\n|---|---|---|")
    text.append(f"| analog supply (preamplifier and its bias, latch, bootstrapped switches) | {power['p_vdd_uw']:.1f} "
                "| power bench, tt, extracted core |")
    text.append(f"| reference (precharge, the drivers' switching, hold switch) | {power['p_ref_uw']:.1f} | power bench, tt, extracted core |")
    text.append(f"| analog total (the specification's 300 uW row) | {power['p_uw']:.1f} | power bench, tt, extracted core |")
    if "power_uw" in flow:
        text.append(f"| controller at 16 MHz | {flow['power_uw']:.1f} | flow bench, routed controller |")
    text.append("")

    text.append("## Area\n")
    text.append("| block | um2 | from |\n|---|---|---|")
    text.append(f"| capacitor array (core) | {core_area:.0f} | layout, as LVS matched it (signoff/cdac.toml) |")
    text.append("| switches, drivers, preamplifier, latch | 2400 | estimate, 60 x 40 um (architecture's budget) |")
    if "area_um2" in flow:
        text.append(f"| controller | {flow['area_um2']:.0f} | routed controller (OpenROAD) |")
    text.append("")

    text.append("## Transfer, spectrum and linearity\n")
    text.append(f"![transfer](transfer.png)\n\nError of the six static inputs after the offset and gain fit, at each "
                f"corner, transistors with the extracted core ({run}).\n")
    sndr = {corner: found for corner, found in model.items() if "sndr_db" in found}
    if sndr:
        text.append("| corner | SNDR (dB) | SFDR (dB) | ENOB | INL (LSB) | DNL (LSB) |\n|---|---|---|---|---|---|")
        for corner in CORNERS:
            found = sndr.get(corner)
            if found:
                cells = [found.get(name) for name in ("sndr_db", "sfdr_db", "enob", "inl_lsb", "dnl_lsb")]
                text.append(f"| {corner} | " + " | ".join("" if v is None else f"{v:.2f}" for v in cells) + " |")
        text.append(f"\nModel, fitted at each corner from block runs inside the model bench ({run}).\n")
    text.append(f"![spectrum]({link['spectrum.png']})\n\nModel spectrum of an 8192-point record at 489.9 kHz (`make sndr`).\n")
    text.append(f"![INL and DNL]({link['inl.png']})\n\nModel INL and DNL from a ramp record (`make inl`).\n")
    text.append(f"![core layout]({link['cdac_layout.png']})\n\nThe capacitor array (`make core`).\n")
    text.append(f"![controller layout]({link['controller_layout.png']})\n\nThe routed controller (`make logic`).\n")

    text.append("## Changes from the published design\n")
    text.append("The switching sequence is that of the published 90 nm, 1.0 V converter (\"Low Power High Speed SAR "
                "ADCs Using Power Efficient Switchback Switching Method\", section 2.1 and Fig. 3). What changed, and why:\n")
    text.extend(f"- {change}: {reason}" for change, reason in CHANGES)
    text.append("")
    text.append("| | published design | camber-sar |\n|---|---|---|")
    text.append("| process, supply | 90 nm, 1.0 V | SKY130, 1.8 V (1.62 to 1.98 V) |")
    text.append("| rate | 30 MS/s | 1 MS/s |")
    text.append("| capacitors | metal-oxide-metal, Csp 400 fF, unit 5 fF | MIM, Cs 496 units of 2 x 2 um |")
    text.append("| controller | asynchronous | synchronous, 16 cycles at 16 MHz |")
    text.append(f"| SNDR | 56.89 dB at 0.5 MHz (measured) | {min(found['sndr_db'] for found in sndr.values()):.2f} dB at "
                "489.9 kHz, worst corner (model) |" if sndr else "| SNDR | 56.89 dB at 0.5 MHz (measured) | not measured |")
    text.append(f"| power | 0.98 mW | {power['p_uw']:.1f} uW analog and reference at tt" +
                (f", {flow['power_uw']:.1f} uW controller |" if "power_uw" in flow else " |"))
    text.append("\nThe published figures are those of its specification summary (section 4, Table I).\n")
    text.append("No block has a feedback amplifier: the preamplifier is open loop and runs on the host's bias "
                "current, and the latch is dynamic. From wake until the host's current comes, the preamplifier's "
                "start-up holds ibias a little under its operating point through a local loop, and lets go once the "
                "host's current lifts ibias. With no bias at all the loop settles within 5 mV in under 0.8 us of en "
                "at the five corners (row startup_settle), and the wake row covers its hand-over.\n")

    pending = pending_items(ROOT / "signoff" / "pending")
    if pending:
        text.append("## Open items\n")
        text.append("Rows and parts that stand in the pending list of the sign-off, each with its reason:\n")
        text.extend(f"- `{key}`: {reason}" for key, reason in pending)
        text.append("")

    out.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff", help="signoff's build folder")
    parser.add_argument("--run", required=True, help="the run the figures come from, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc", help="folder of the committed plots")
    args = parser.parse_args(argv)
    try:
        write(args.build, args.run, args.out, args.plots)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
