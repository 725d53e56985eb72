"""Time constant of every node of the dc bench as it settles after the LO starts, from one long transient."""
import argparse
import math
import re
import sys
from pathlib import Path

from assemble import ROOT, prepare, simulate

sys.path.insert(0, str(ROOT / "src"))
from elemixsizer.measure.waveform import MeasureError, Waveform, read_table  # noqa: E402

# 37 LO periods hold a whole number of steps, so the block means carry no LO ripple
BLOCK_PERIODS = 37
NODES = ["v(sa)", "v(sb)", "v(ifp)", "v(ifn)", "v(lop)", "v(lon)", "v(rfp)", "v(rfn)", "v(ibias)", "v(lo_cp)",
         "v(lo_cn)", "v(rf_cp)", "v(rf_cn)", "v(xdut.vbp)", "v(xdut.vr)", "v(xdut.vm)", "v(xdut.na)", "v(xdut.ta)",
         "v(xdut.vbl)", "v(xdut.vlo)", "v(xdut.vx)", "vsupply#branch", "vload#branch"]

# a step between block means under this is below what the printed digits resolve
FLOOR = {"v": 2e-7, "i": 2e-10}

# the dc bench's tolerance on a voltage, and a current's equivalent share
WITHIN = {"v": 1e-4, "i": 1e-9}


def fail(message):
    sys.exit(f"settling: {message}")


def deck(source, blocks):
    text = source.read_text()
    timing = re.compile(r"t_settle=\S+ t_stop=\{t_settle\+37/f_lo\}")
    control = re.compile(r"^\.control$.*?^\.endc$", re.MULTILINE | re.DOTALL)
    if len(timing.findall(text)) != 1 or len(control.findall(text)) != 1:
        fail(f"{source}: not a dc deck with one window and one control block")
    text = timing.sub(f"t_settle=0 t_stop={{{blocks * BLOCK_PERIODS}/f_lo}}", text)
    vectors = " ".join(NODES)
    return control.sub(lambda _: "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                            "run", f"linearize {vectors}", f"wrdata settling.txt {vectors}",
                                            ".endc"]), text)


def block_means(path, f_lo):
    """Trapezoidal means of every vector over consecutive blocks of whole LO periods."""
    try:
        rows = read_table(path, ["time", *NODES])
    except MeasureError as error:
        fail(str(error))
    if len(rows) < 2:
        fail(f"{path}: fewer than two rows, so no time step")
    step = rows[1][0] - rows[0][0]
    per_block = round(BLOCK_PERIODS / f_lo / step) if step > 0 else 0
    blocks = (len(rows) - 1) // per_block if per_block > 0 else 0

    # the table needs a step between two block means
    if blocks < 2:
        fail(f"{path}: {len(rows) - 1} steps of {step:.6g} s fill {blocks} of the two blocks of {BLOCK_PERIODS} "
             "LO periods that a decay needs")
    means = {name: [] for name in NODES}
    for block in range(blocks):
        part = rows[block * per_block:(block + 1) * per_block + 1]
        times, *columns = map(list, zip(*part))
        waveform = Waveform(path, times, dict(zip(NODES, columns)))
        for name in NODES:
            means[name].append(waveform.mean(name))
    return means, per_block * step


def time_constant(values, block_s, floor):
    """The slowest decay of a node's block means: tau from the log of their steps over the later half."""
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    late = [(index, step) for index, step in enumerate(steps) if index >= len(steps) // 3 and abs(step) > floor]
    if len(late) < 3:
        return None, steps
    signs = {math.copysign(1, step) for _, step in late}
    if len(signs) > 1:
        return math.nan, steps
    times = [index * block_s for index, _ in late]
    logs = [math.log(abs(step)) for _, step in late]
    mean_t, mean_log = sum(times) / len(times), sum(logs) / len(logs)
    slope = (sum((t - mean_t) * (y - mean_log) for t, y in zip(times, logs))
             / sum((t - mean_t) ** 2 for t in times))
    return (-1 / slope if slope < 0 else math.inf), steps


def settled_after(values, block_s, tolerance):
    """Start of the first block from which every block mean lies within tolerance of the last one."""
    outside = [index for index, value in enumerate(values) if abs(value - values[-1]) > tolerance]
    return (outside[-1] + 1 if outside else 0) * block_s


def slowest_first(row):
    """Sort key of a table row: growing steps (inf) first, then decays from the slowest, then ringing, then settled."""
    name, tau = row[:2]

    # NaN compares false both ways, so sorting on it would leave the order to chance
    if tau is None:
        return 2, 0, name
    if math.isnan(tau):
        return 1, 0, name
    return 0, -tau, name


def print_table(means, block_s):
    print(f"blocks of {block_s * 1e9:.3f} ns, {len(next(iter(means.values())))} of them")
    print("| Node | Time constant (ns) | Step of the first block | Step of the last block | Within 0.1 mV or 1 nA from (ns) |")
    print("|---|---|---|---|---|")
    found = []
    for name, values in means.items():
        kind = "i" if "#branch" in name else "v"
        tau, steps = time_constant(values, block_s, FLOOR[kind])
        found.append((name, tau, steps, settled_after(values, block_s, WITHIN[kind])))
    for name, tau, steps, after in sorted(found, key=slowest_first):
        shown = "settled" if tau is None else "not monotonic" if math.isnan(tau) else f"{tau * 1e9:.1f}"
        print(f"| {name} | {shown} | {steps[0]:.3g} | {steps[-1]:.3g} | {after * 1e9:.0f} |")


def main():
    parser = argparse.ArgumentParser(description="prints each node's settling time constant in the dc bench")
    parser.add_argument("run", type=Path, help="signoff's run folder of dc at one corner")
    parser.add_argument("--core", help="an extracted gilbert_core in place of the schematic's")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--blocks", type=int, default=60, help="blocks of 37 LO periods to simulate")
    arguments = parser.parse_args()

    out = arguments.out
    text = deck(arguments.run / "run.sp", arguments.blocks)
    prepare(arguments.run, arguments.run.parents[2] / "spice/.spiceinit", out, arguments.core, text)
    f_lo = float(re.search(r"^\.param f_lo=(\S+)$", text, re.MULTILINE).group(1))
    simulate(out)

    means, block_s = block_means(out / "settling.txt", f_lo)
    means["v(ifp)-v(ifn)"] = [p - n for p, n in zip(means["v(ifp)"], means["v(ifn)"])]
    print_table(means, block_s)


if __name__ == "__main__":
    main()
