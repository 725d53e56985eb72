import math
import re

from ..cells import BLOCK, CORE
from ..measure.tones import DC_LO_PERIODS, IF2_RATIO, LEVEL_STEP_DB
from .xschem import Sheet, symbol_text

# The tones sit this far under the design's expected IIP3, so that IM3 stays clear of both the
# numerical floor and compression. The designer tunes it against the slope of IM3.
BACKOFF_DB = 25

WINDOW_NS = 400
# The core bench has ideal sources, so only the IF nodes settle (1.4 ns); 20 ns and nine LO
# periods read the same offset as 40 ns and 37 periods within 0.001 mV, in a third of the time.
CORE_SETTLE_NS = 20
CORE_LO_PERIODS = 9
STEPS_PER_LO_PERIOD = 48
# conv reads dB figures, which a 40th of the LO period leaves within 0.03 dB of a 96th, the 20 MHz
# sideband of the lower level included, where a 32nd reads up to 0.09 dB off. The dc node voltages move
# by up to 0.5 mV at a 32nd (reports/ci_budget.md).
CONV_STEPS_PER_LO_PERIOD = 40

# conv reads the IF through an ideal Butterworth low-pass with a passband gain of one, because on some
# extractions linearize's interpolation of the LO and sum products at points off its grid otherwise
# reaches the IM3 bins (reports/ci_budget.md, Run-to-run spread of the extraction).
MEASURE_FILTER_HZ = 300e6
MEASURE_FILTER_ORDER = 4
MEASURED_IF = "if_meas"
CONV_COLUMNS = (f"v({MEASURED_IF})", "v(rfp)-v(rfn)", "v(emfp)-v(emfn)")
# VR and VM are nets of the block's top cell, so they keep their names in an extracted block
DC_COLUMNS = ("vsupply#branch", "vload#branch", "vref#branch", "v(sa)", "v(sb)", "v(ifp)", "v(ifn)", "v(xdut.vr)", "v(xdut.vm)")
OPEN_PORTS = ("SA", "SB", "IBIAS")

TWO_PINS = {"p": (0, -30), "m": (0, 30)}
VCVS_PINS = {"p": (0, -30), "m": (0, 30), "cp": (-40, -20), "cm": (-40, 20)}
COLUMN = 120

# per-side amplitude of a sine whose available power from the 100 ohm differential source is DBM
AMPLITUDE = "sqrt(8*2*rsrc_ohm*1e-3*pow(10, {dbm}/10))/2"


def tone_levels(sizes):
    """Upper and lower conv tone levels in dBm a tone."""
    upper = math.floor(sizes.benches.expected_iip3_dbm - BACKOFF_DB + 0.5)
    return upper, upper - LEVEL_STEP_DB


def settle_ns(sizes):
    return sizes.benches.settle_taus * sizes.benches.slowest_tau_ns


def net_of(port):
    return "0" if port == "GND" else port.lower()


def quoted(value):
    escaped = re.sub(r'([\\{}"])', r"\\\1", value)
    return f'"{escaped}"' if re.search(r"\s", value) else escaped


def symbol_pins(sizes, cell=BLOCK):
    """Pin positions of a cell's symbol, read from the symbol that emit writes."""
    pins = {}
    for line in symbol_text(sizes.ports[cell], "").splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            left, top, right, bottom = map(float, match.groups()[:4])
            pins[match.group(5)] = ((left + right) / 2, (top + bottom) / 2)
    return pins


class Bench(Sheet):
    def __init__(self, sizes, cell=BLOCK):
        super().__init__()
        self.column = 0
        self.lines.append(f"C {{{cell}.sym}} 0 0 0 0 {{name=xdut}}")
        for port, (x, y) in symbol_pins(sizes, cell).items():
            self.label(round(x), round(y), net_of(port))
            if port in OPEN_PORTS:
                self.lines.append(f"C {{noconn.sym}} {round(x)} {round(y)} 0 0 {{name=nc_{port.lower()}}}")

    def element(self, symbol, name, value, plus, minus, row):
        x, y = self.column * COLUMN, 500 + 200 * row
        properties = f"name={name} value={quoted(value)}"
        if symbol == "vsource.sym":
            properties += " savecurrent=false"
        elif symbol in ("res.sym", "capa.sym"):
            properties += " m=1"
        self.place(symbol, x, y, properties, TWO_PINS, {"p": plus, "m": minus})

    def next_column(self):
        self.column += 1

    def commands(self, text):
        self.lines.append(f"C {{code_shown.sym}} 0 1500 0 0 {{name=commands only_toplevel=false "
                          f"value={quoted(text)}}}")


def supplies(bench, sizes):
    bench.element("vsource.sym", "Vsupply", "{vdd}", "vdd", "0", 0)
    bench.element("vsource.sym", "Vload", "0", "vdd", "vddl", 1)
    bench.next_column()
    bench.element("vsource.sym", "Vref", "0", "vdd", "vddr", 0)
    bench.next_column()


def lo_drive(bench, coupling):
    for side, sign in (("p", ""), ("n", "-")):
        bench.element("vsource.sym", f"Vlo{side}", f"sin(0 {{{sign}a_lo}} {{f_lo}})", f"lo_emf{side}", "0", 0)
        bench.element("res.sym", f"Rlo{side}", "{rsrc_ohm}", f"lo_emf{side}", f"lo_c{side}", 1)
        bench.element("capa.sym", f"Clo{side}", coupling, f"lo_c{side}", f"lo{side}", 2)
        bench.next_column()


def if_load(bench):
    bench.element("res.sym", "Rload", "{rload_ohm}", "ifp", "ifn", 0)
    bench.next_column()
    for side in ("p", "n"):
        bench.element("capa.sym", f"Cif{side}", "{cload_f}", f"if{side}", "0", 0)
        bench.next_column()


def butterworth(order=MEASURE_FILTER_ORDER):
    """Element values of the normalised Butterworth low-pass, series element first."""
    return [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]


def measure_filter(bench):
    """An ideal low-pass between the block's IF and the data file, which loads neither IF pin."""
    omega = 2 * math.pi * MEASURE_FILTER_HZ
    bench.place("vcvs.sym", bench.column * COLUMN, 500, "name=Eif value=2", VCVS_PINS,
                {"p": "if_drive", "m": "0", "cp": "ifp", "cm": "ifn"})
    bench.next_column()
    bench.element("res.sym", "Rfs", "1", "if_drive", "if_f0", 0)
    node = "if_f0"
    for index, value in enumerate(butterworth(), start=1):
        if index % 2:
            after = MEASURED_IF if index == MEASURE_FILTER_ORDER - 1 else f"if_f{index}"
            bench.element("ind.sym", f"Lf{index}", f"{value / omega:.5g}", node, after, 1)
            node = after
        else:
            bench.element("capa.sym", f"Cf{index}", f"{value / omega:.5g}", node, "0", 2)
            bench.next_column()
    bench.element("res.sym", "Rfl", "1", MEASURED_IF, "0", 0)
    bench.next_column()


def vectors_of(columns):
    vectors = []
    for column in columns:
        vectors += [vector for vector in re.findall(r"v\([\w.]+\)|\w+#branch", column) if vector not in vectors]
    return vectors


def control(cases, columns, still=None):
    """One run a case, each linearized over the window and written to its data file, after the operating
    point written to still, if given."""
    # linearize puts its grid at t_settle + k t_step up to t_stop and interpolates linearly. The
    # simulator's own points sit a fixed part of a step off that grid (0.28 in our runs), which
    # reads a 1.85 GHz tone 0.015 dB low at a 48th of the LO period and 0.034 dB low at a 32nd,
    # and leaves the IF bins alone.
    vectors = vectors_of(columns)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if still:
        lines += ["op", f"wrdata {still} {' '.join(columns)}"]
    for index, (data, change) in enumerate(cases):
        if index:
            lines += [f"alterparam {change}", "reset"]
        lines += ["run", f"linearize {' '.join(vectors)}", f"wrdata {data} {' '.join(columns)}"]
    lines.append(".endc")
    return lines


def nodeset(sizes):
    """A start near the operating point, on ports and the replica drain, so that Newton converges without gmin or
    source stepping."""
    # The VBP amplifier's gain sits between VR and node A, and Newton from VR at 0 V needs gmin stepping at
    # every corner. VR settles at node A's level, so it starts there.
    guess = sizes.benches.guess
    return (f".nodeset v(sa)={guess.node_a_v:g} v(sb)={guess.node_a_v:g} "
            f"v(ifp)={guess.if_v:g} v(ifn)={guess.if_v:g} v(xdut.vr)={guess.node_a_v:g}")


def window(sizes, length, steps=STEPS_PER_LO_PERIOD):
    """The transient, saved from the end of settling over a window of the given length."""
    return [f".param t_step={{1/({steps}*f_lo)}} t_settle={settle_ns(sizes):g}n "
            f"t_stop={{t_settle+{length}}}",
            ".tran {t_step} {t_stop} {t_settle} {t_step}"]


def conv_schematic(sizes, note):
    upper, lower = tone_levels(sizes)
    coupling = f"{sizes.benches.coupling_pf:g}p"
    bench = Bench(sizes)
    supplies(bench, sizes)
    lo_drive(bench, coupling)

    # two tones in series a side, equal and opposite on the n side
    for side, sign in (("p", ""), ("n", "-")):
        bench.element("vsource.sym", f"Vrf1{side}", f"sin(0 {{{sign}a_rf}} {{f_rf}})", f"rf_mid{side}", "0", 0)
        bench.element("vsource.sym", f"Vrf2{side}", f"sin(0 {{{sign}a_rf}} {{f_rf2}})", f"emf{side}",
                      f"rf_mid{side}", 1)
        bench.element("res.sym", f"Rrf{side}", "{rsrc_ohm}", f"emf{side}", f"rf_c{side}", 2)
        bench.element("capa.sym", f"Crf{side}", coupling, f"rf_c{side}", f"rf{side}", 3)
        bench.next_column()
    if_load(bench)
    measure_filter(bench)

    settings = [f".param tone_dbm={upper}",
                f".param a_rf={{{AMPLITUDE.format(dbm='tone_dbm')}}}",
                f".param a_lo={{{AMPLITUDE.format(dbm='lo_dbm')}}}",
                f".param f_rf2={{f_lo+{IF2_RATIO:g}*f_if}}",
                nodeset(sizes)]
    settings += window(sizes, f"{WINDOW_NS}n", CONV_STEPS_PER_LO_PERIOD)
    cases = [("conv_upper.txt", None), ("conv_lower.txt", f"tone_dbm={lower}")]
    bench.commands("\n".join(settings + control(cases, CONV_COLUMNS)))
    return bench.text(note)


def dc_schematic(sizes, note):
    coupling = f"{sizes.benches.coupling_pf:g}p"
    bench = Bench(sizes)
    supplies(bench, sizes)
    lo_drive(bench, coupling)

    # RF pins terminated as by an idle source
    for side in ("p", "n"):
        bench.element("res.sym", f"Rrf{side}", "{rsrc_ohm}", f"rf_c{side}", "0", 0)
        bench.element("capa.sym", f"Crf{side}", coupling, f"rf_c{side}", f"rf{side}", 1)
        bench.next_column()
    if_load(bench)

    # The operating point has the LO off, because a sine source holds its offset there, and nothing
    # moves with the LO off, so a transient would only repeat it.
    settings = [f".param a_lo={{{AMPLITUDE.format(dbm='lo_dbm')}}}", nodeset(sizes)]
    settings += window(sizes, f"{DC_LO_PERIODS}/f_lo")
    bench.commands("\n".join(settings + control([("dc_on.txt", None)], DC_COLUMNS, still="dc_off.txt")))
    return bench.text(note)


def core_offset_schematic(sizes, note):
    """gilbert_core alone on ideal sources and loads, with the LO running and the RF ports terminated."""
    bench = Bench(sizes, CORE)
    bench.element("vsource.sym", "Vsupply", "{vdd}", "vdd", "0", 0)
    bench.element("vsource.sym", "Vbp", "{v_bp}", "vbp", "0", 1)
    bench.next_column()
    bench.element("vsource.sym", "Vrf", "{v_rf}", "rf_mid", "0", 0)
    bench.element("vsource.sym", "Vlo", "{v_lo}", "lo_mid", "0", 1)
    bench.next_column()
    for side, sign in (("p", ""), ("n", "-")):
        bench.element("res.sym", f"Rrf{side}", "{rsrc_ohm}", "rf_mid", f"rf{side}", 0)
        bench.element("vsource.sym", f"Vlo{side}", f"sin(0 {{{sign}a_lo}} {{f_lo}})", f"lo_emf{side}", "lo_mid", 1)
        bench.element("res.sym", f"Rlo{side}", "{rsrc_ohm}", f"lo_emf{side}", f"lo{side}", 2)
        bench.next_column()
    for side in ("p", "n"):
        bench.element("res.sym", f"Rif{side}", "{r_load}", "vdd", f"if{side}", 0)
        bench.element("capa.sym", f"Cif{side}", "{cload_f}", f"if{side}", "0", 1)
        bench.next_column()

    core = sizes.benches.core
    window = "from={t_settle} to={t_stop}"
    settings = [f".param v_rf={core.rf_bias_v:g} v_lo={core.lo_bias_v:g} v_bp={core.vbp_v:g} r_load={core.load_ohm:g}",
                f".param a_lo={{{AMPLITUDE.format(dbm='lo_dbm')}}}",
                f".param t_step={{1/({STEPS_PER_LO_PERIOD}*f_lo)}} t_settle={CORE_SETTLE_NS}n "
                f"t_stop={{t_settle+{CORE_LO_PERIODS}/f_lo}}",
                ".tran {t_step} {t_stop} {t_settle} {t_step}",
                f".meas tran offset_mv avg par('1000*(v(ifp)-v(ifn))') {window}",
                f".meas tran if_rms_mv rms par('1000*(v(ifp)-v(ifn))') {window}",
                f".meas tran sa_v avg v(sa) {window}",
                f".meas tran sb_v avg v(sb) {window}",
                f".meas tran idd_ma avg par('-1000*i(vsupply)') {window}",
                ".control", "set num_threads=1", "run", ".endc"]
    bench.commands("\n".join(settings))
    return bench.text(note)


def bench_views(sizes, note):
    """The testbench schematics, by file name."""
    return {"conv.sch": conv_schematic(sizes, note), "dc.sch": dc_schematic(sizes, note),
            "core_offset.sch": core_offset_schematic(sizes, note)}
