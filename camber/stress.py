"""Stress bench: largest |Vgs|, |Vgd| and |Vds| of every device of every analog block, in the whole converter
through a wake, two frames, a sleep and a second wake with the clock running."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

from .converter import CLOCK_NS, WAKE_CYCLES, bench_folder, bench_netlist, front, run_workers
from .corners import ROOT, from_environment, run_ngspice
from .tools import one_line_errors
from .wake import BIAS_ARRIVAL_NS, BIAS_TOLERANCE, WORST_PHASE_NS

# analog blocks of the converter's top, by cell; the array holds no transistor
BLOCKS = {"bootstrap": "bootstrap", "hold_sw": "hold_sw", "top_reset": "top_reset", "driver": "drivers",
          "preamp": "preamp", "latch": "latch"}
FRONT_END = ("bootstrap", "hold_sw", "top_reset", "drivers")
COMPARATOR = ("preamp", "latch")
LIMIT = 1.98

# The first frame samples -1.25 V, past full scale; the input steps to +1.25 V 2.5 ns before the second frame's
# edge 0, which comes 20 clocks and the wake cycles after en's rise at the worst phase (31 clocks). En falls 12.5 ns
# after the second frame's done edge, 3 + 32 clocks and the wake cycles after en; the converter sleeps for 300 ns
# and wakes again.
V_START = -1.25
V_STEP = 2.5
STEP_NS = WORST_PHASE_NS + (20 + WAKE_CYCLES) * CLOCK_NS - 3.0
CUT_NS = WORST_PHASE_NS + (35 + WAKE_CYCLES) * CLOCK_NS + 12.5
BACK_NS = CUT_NS + 300.0
STOP_NS = BACK_NS + 400.0

# The host's bias at the port's high end: settled with en and kept on through the sleep, or as late as the port
# allows and stopped with en and busy
CONDITIONS = (
    ("bias_with_en", dict(scale=1 + BIAS_TOLERANCE, bias_ns=1.0, step=False), 1),
    ("bias_late", dict(scale=1 + BIAS_TOLERANCE, bias_ns=BIAS_ARRIVAL_NS, step=True), 0),
)


def cell_ports(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    if match is None:
        raise RuntimeError(f"spice/{cell}.spice holds no subcircuit {cell}")
    return [p for p in match.group(1).split() if "=" not in p]


def cell_devices(text):
    """Name, drain, gate and source of every transistor of a cell."""
    return [m.groups() for m in re.finditer(r"^XM(\S+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__[np]fet", text, re.M)]


def top_instances(cell):
    """Instance name and nets of each copy of a cell in the converter's top."""
    top = (ROOT / "spice" / "sar_adc.spice").read_text()
    ports = cell_ports(top, "sar_adc")
    found = []
    for m in re.finditer(rf"^(X\S+) (.*?) {cell}\b", top, re.M):
        found.append((m.group(1).lower(), m.group(2).split()))
    return ports, found


def devices():
    """(block, device path, drain, gate, source) of every transistor of every analog block, as ngspice vectors."""
    rows = []
    for cell, block in BLOCKS.items():
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        ports = cell_ports(text, cell)
        top_ports, instances = top_instances(cell)
        if not instances:
            raise RuntimeError(f"the converter's top places no {cell}")
        for instance, nets in instances:
            portmap = dict(zip(ports, nets))

            def vector(node):
                if node in portmap:
                    net = portmap[node]
                    return f"v({net})" if net in top_ports else f"v(xadc.{net})"
                return f"v(xadc.{instance}.{node})"

            for name, drain, gate, source in cell_devices(text):
                rows.append((block, f"{instance}.xm{name.lower()}", vector(drain), vector(gate), vector(source)))
    return rows


def stress_deck(corner, bias, kept, rows, t_stop_ns):
    nodes = sorted({v for row in rows for v in row[2:]} | {"v(xadc.xp)", "v(xadc.xn)"})
    saves = "\n".join(f".save {' '.join(nodes[i:i + 8])}" for i in range(0, len(nodes), 8))
    lets = []
    for index, (_, _, drain, gate, source) in enumerate(rows):
        lets.append(f"let d = max(vecmax(abs({gate} - {source})), max(vecmax(abs({gate} - {drain})), vecmax(abs({drain} - {source}))))")
        lets.append(f'echo "device {index} $&d"')
    params = dict(vd_step=V_STEP, t_step=f"{STEP_NS}n", t_cut=f"{CUT_NS}n", t_back=f"{BACK_NS}n", bias_kept=kept)
    body = bench_netlist(V_START, en_rise_ns=WORST_PHASE_NS, bias=bias, params=params)
    lines = "\n".join(lets)
    return f"""stress bench, {V_START:+g} V then {V_START + V_STEP:+g} V
{front(corner)}{body}
{saves}
* Gear integration: the trapezoidal rule rings on small floating nodes and reports spikes that are not there.
.option method=gear klu
.control
tran 0.1n {t_stop_ns}n 0 0.5n
{lines}
let x_min = min(vecmin(v(xadc.xp)), vecmin(v(xadc.xn)))
echo "x_min $&x_min"
.endc
.end
"""


def read_maxima(log, count):
    found = {int(i): float(v) for i, v in re.findall(r"^device (\d+) (\S+)$", log, re.M)}
    if sorted(found) != list(range(count)):
        raise RuntimeError(f"the stress run printed {len(found)} device maxima, not {count}")
    x_min = re.search(r"^x_min (\S+)$", log, re.M)
    if x_min is None:
        raise RuntimeError("the stress run printed no x_min")
    return [found[i] for i in range(count)], float(x_min.group(1))


@one_line_errors
def main():
    corner = from_environment()
    if corner is None:
        return 2
    rows = devices()
    folder = bench_folder(corner, "stress") / "stress"
    with ThreadPoolExecutor(min(len(CONDITIONS), run_workers())) as pool:
        jobs = [pool.submit(run_ngspice, stress_deck(corner, bias, kept, rows, STOP_NS), folder / label)
                for label, bias, kept in CONDITIONS]
        logs = [job.result() for job in jobs]
    worst = [0.0] * len(rows)
    x_min = 0.0
    for log in logs:
        maxima, x_low = read_maxima(log, len(rows))
        worst = [max(a, b) for a, b in zip(worst, maxima)]
        x_min = min(x_min, x_low)

    by_block = {}
    for (block, path, *_), value in zip(rows, worst):
        by_block.setdefault(block, []).append((value, path))
    for block in BLOCKS.values():
        value, path = max(by_block[block])
        over = sum(v > LIMIT for v, _ in by_block[block])
        print(f"{block}_vmax = {value:.4f}")
        print(f"{block}_over = {over}")
        print(f"note: {block}: {over} of {len(by_block[block])} devices over {LIMIT} V, worst {path} at {value:.4f} V",
              file=sys.stderr)
    for group, name in ((FRONT_END, "front_end"), (COMPARATOR, "comparator")):
        print(f"{name}_vmax = {max(max(by_block[b]) for b in group)[0]:.4f}")
    print(f"devices = {len(rows)}")
    print(f"devices_over = {sum(v > LIMIT for v in worst)}")
    print(f"v_max = {max(worst):.4f}")
    print(f"x_min = {x_min:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
