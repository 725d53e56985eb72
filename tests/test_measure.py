import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from elemixsizer.measure import conv
from elemixsizer.measure.__main__ import BENCHES, main
from elemixsizer.measure.tones import tone_plan
from elemixsizer.measure.waveform import RESOLUTION, MeasureError, Waveform

F_LO, F_RF, RSRC_OHM = 1.845e9, 1.85e9, 50.0
PLAN = tone_plan(F_LO, F_RF)
START = 100e-9
STEPS_PER_LO = 48
CONDITIONS = {"SIGNOFF_F_LO": "1845000000.0", "SIGNOFF_F_RF": "1850000000.0", "SIGNOFF_RSRC_OHM": "50"}

DC_COLUMNS = ["vsupply#branch", "vload#branch", "vref#branch", "v(sa)", "v(sb)", "v(ifp)", "v(ifn)", "v(xdut.vr)", "v(xdut.vm)"]
CONV_NAMES = ["gain_db", "gain_db", "iip3_dbm", "iip3_upper_dbm", "iip3_lower_dbm", "iip3_2f1_f2_dbm", "iip3_2f2_f1_dbm",
              "iip3_sideband_db", "iip3_spread_db", "gain_spread_db", "tone_upper_dbm", "tone_lower_dbm"]
DC_NAMES = ["idd_ma", "iq_on_ua", "sa_v", "sb_v", "ifcm_v", "iq_off_ua", "sa_off_v", "sb_off_v", "ifcm_off_v", "iq_change_pct",
            "vr_vm_mv", "vr_vm_off_mv", "iref_ua", "iref_off_ua"]

# signoff's reading of a figure line
FIGURE = re.compile(r"([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")

# pins see 0.87 of the EMF, so a swap of the two moves gain and IIP3 by 1.2 dB
PIN_SHARE = 0.87
TOLERANCE_DB = 0.1


# synthetic wrdata files

def grid(window, steps_per_lo=STEPS_PER_LO):
    intervals = round(window * F_LO) * steps_per_lo
    step = window / intervals
    return [index * step for index in range(intervals + 1)]


def signal(offsets, offset=0.0, tones=()):
    """A DC value plus cosines given as (amplitude, frequency, phase), at offsets from the window start."""
    return [offset + sum(amplitude * math.cos(2 * math.pi * frequency * at + phase) for amplitude, frequency, phase in tones)
            for at in offsets]


def write_wrdata(path, offsets, columns):
    """Writes columns as ngspice wrdata does with wr_singlescale and wr_vecnames (9 significant digits)."""
    names = ["time", *columns]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for index, at in enumerate(offsets):
        lines.append("".join(f"{value: .8e} " for value in [START + at, *(column[index] for column in columns.values())]))
    path.write_text("\n".join(lines) + "\n")


def emf_amplitude(tone_dbm):
    """Differential EMF amplitude of a tone of given available power from the 2 rsrc_ohm source."""
    return math.sqrt(8 * 2 * RSRC_OHM * 1e-3 * 10 ** (tone_dbm / 10))


# every product of order two or three outside the IM3 bins, as m f1 + n f2
SPURS = [(2, 0), (0, 2), (1, 1), (-1, 1), (3, 0), (0, 3), (2, 1), (1, 2)]


def write_level(path, tone_dbm, gain_db, iip3_low_dbm, iip3_high_dbm, spurs=0.0, window=None, steps_per_lo=STEPS_PER_LO):
    """One conv level whose IF tones give the gain and the IIP3 of each IM3 sideband asked for, with LO leakage and offsets."""
    emf = emf_amplitude(tone_dbm)
    pins = PIN_SHARE * emf
    output = pins * 10 ** (gain_db / 20)
    # an IM3 product falls 2 dB for each dB that its IIP3 lies above the tone
    product_low = output / 10 ** ((iip3_low_dbm - tone_dbm) / 10)
    product_high = output / 10 ** ((iip3_high_dbm - tone_dbm) / 10)
    offsets = grid(window or PLAN.period, steps_per_lo)
    tones_if = [(output, PLAN.f1, 0.3), (0.97 * output, PLAN.f2, 1.1), (product_low, PLAN.im3_low, -0.7),
                (product_high, PLAN.im3_high, 2.0), (2e-3, PLAN.f_lo, 0.5)]
    if spurs:
        tones_if += [(spurs, abs(m * PLAN.f1 + n * PLAN.f2), 0.9 + m - n) for m, n in SPURS]
    columns = {
        conv.OUTPUT: signal(offsets, -1.2e-3, tones_if),
        "v(rfp)-v(rfn)": signal(offsets, 0.0, [(pins, PLAN.f_rf, 0.2), (pins, PLAN.f_rf2, -1.3), (1e-4, PLAN.f_lo, 0.4)]),
        "v(emfp)-v(emfn)": signal(offsets, 0.0, [(emf, PLAN.f_rf, 0.2), (emf, PLAN.f_rf2, -1.3)]),
    }
    write_wrdata(path, offsets, columns)


def write_pair(folder, upper, lower, **options):
    """upper and lower are (tone_dbm, gain_db, iip3_low_dbm, iip3_high_dbm), the IIP3s from 2 f1 - f2 and 2 f2 - f1."""
    write_level(folder / "conv_upper.txt", *upper, **options)
    write_level(folder / "conv_lower.txt", *lower, **options)
    return folder


# reference current, unequal with the LO running and off so that a swap shows
REFERENCE_ON_UA = 81.0
REFERENCE_OFF_UA = 79.5

UPPER = (-30.0, 17.4, -8.2, -9.1)
LOWER = (-40.0, 17.35, -8.6, -9.5)


def write_dc(path, supply_ma, load_ua, nodes, periods=37, steps_per_lo=STEPS_PER_LO, reference_ua=REFERENCE_ON_UA):
    """A dc file whose whole-period means are the given values, under ripple at f_lo and 2 f_lo."""
    offsets = grid(periods / F_LO, steps_per_lo)
    ripple = [(0.3, F_LO, 0.4), (0.1, 2 * F_LO, 1.7)]

    def column(value):
        return signal(offsets, value, [(abs(value) * scale + 1e-3, frequency, phase) for scale, frequency, phase in ripple])

    columns = {"vsupply#branch": column(-supply_ma * 1e-3), "vload#branch": column(load_ua * 1e-6),
               "vref#branch": column(reference_ua * 1e-6)}
    columns.update({name: column(value) for name, value in zip(DC_COLUMNS[3:], nodes)})
    write_wrdata(path, offsets, columns)


def write_op(path, supply_ma, load_ua, nodes, reference_ua=REFERENCE_OFF_UA):
    """An operating point as wrdata writes it, one row after the op plot's scale (ngspice puts v(sa) there)."""
    values = [-supply_ma * 1e-3, load_ua * 1e-6, reference_ua * 1e-6, *nodes]
    lines = [" " + "".join(f"{name:<18}" for name in ["sa", *DC_COLUMNS]),
             "".join(f"{value: .10e} " for value in [nodes[0], *values])]
    path.write_text("\n".join(lines) + "\n")


# SA, SB, IFP, IFN, VR and VM, with VR 1 mV above VM with the LO running and 1 mV below it with the LO off
ON_NODES = (0.52, 0.53, 1.01, 0.99, 0.526, 0.525)
OFF_NODES = (0.41, 0.40, 1.05, 1.06, 0.404, 0.405)


def write_dc_pair(folder, iq_on_ua=280.0, iq_off_ua=250.0):
    write_dc(folder / "dc_on.txt", 3.2, 2 * iq_on_ua, ON_NODES)
    write_op(folder / "dc_off.txt", 3.1, 2 * iq_off_ua, OFF_NODES)
    return folder


# running the command

def measured(bench, folder, capsys, environment=CONDITIONS):
    code = main([bench, "--dir", str(folder)], dict(environment))
    captured = capsys.readouterr()
    assert (code, captured.err) == (0, "")
    found = [FIGURE.fullmatch(line) for line in captured.out.splitlines()]
    assert all(found), captured.out
    return [(match[1], float(match[2])) for match in found]


def by_name(figures):
    """The figures by name, where gain_db keeps its last value, the lower level's."""
    return {name: value for name, value in figures}


def command(bench, folder, environment=None, *extra):
    """Runs the command line as signoff's post script does, under the system python3."""
    python = shutil.which("python3")
    if not python:
        pytest.fail("needs python3 on PATH")
    settings = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    settings.update(CONDITIONS if environment is None else environment, PYTHONPATH=str(ROOT / "src"))
    if folder is not None:
        settings["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([python, "-m", "elemixsizer.measure", bench, *extra], cwd=ROOT, env=settings,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def conv_folder(tmp_path_factory):
    return write_pair(tmp_path_factory.mktemp("conv"), UPPER, LOWER)


@pytest.fixture(scope="module")
def dc_folder(tmp_path_factory):
    return write_dc_pair(tmp_path_factory.mktemp("dc"))


# conv hand check

def expected_iip3(tone_dbm, output, product):
    return tone_dbm + (20 * math.log10(output / product)) / 2


@pytest.mark.parametrize("spurs", [0.0, 5e-3], ids=["plain", "with every other product to order three"])
def test_conv_reads_known_tones(tmp_path, capsys, spurs):
    gain_db = 17.6
    upper_emf, lower_emf = emf_amplitude(-30.0), emf_amplitude(-40.0)
    output = PIN_SHARE * upper_emf * 10 ** (gain_db / 20)
    product_low, product_high = output * 10 ** -2.0, output * 10 ** -1.9
    iip3_low, iip3_high = expected_iip3(-30.0, output, product_low), expected_iip3(-30.0, output, product_high)
    write_pair(tmp_path, (-30.0, gain_db, iip3_low, iip3_high), (-40.0, gain_db, iip3_low, iip3_high), spurs=spurs)
    figures = by_name(measured("conv", tmp_path, capsys))

    # worked by hand: -30 dBm is 28.28 mV of EMF behind 100 ohm and -40 dBm 8.944 mV, and IM3 40 dB down gives 20 dB more
    assert (upper_emf, lower_emf) == pytest.approx((0.028284, 0.0089443), rel=1e-4)
    assert iip3_low == pytest.approx(-10.0, abs=1e-9) and iip3_high == pytest.approx(-11.0, abs=1e-9)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=TOLERANCE_DB)
    assert figures["tone_upper_dbm"] == pytest.approx(-30.0, abs=TOLERANCE_DB)
    assert figures["tone_lower_dbm"] == pytest.approx(-40.0, abs=TOLERANCE_DB)
    assert figures["iip3_2f1_f2_dbm"] == pytest.approx(-10.0, abs=TOLERANCE_DB)
    assert figures["iip3_2f2_f1_dbm"] == pytest.approx(-11.0, abs=TOLERANCE_DB)

    # the 20 MHz product lies 1 dB higher, so it sets the row
    assert figures["iip3_dbm"] == pytest.approx(-11.0, abs=TOLERANCE_DB)
    assert figures["iip3_sideband_db"] == pytest.approx(1.0, abs=TOLERANCE_DB)

    # exact bins read far tighter than the hand-check tolerance
    assert figures["gain_db"] == pytest.approx(gain_db, abs=1e-4)
    assert figures["iip3_2f1_f2_dbm"] == pytest.approx(-10.0, abs=1e-4)
    assert figures["iip3_2f2_f1_dbm"] == pytest.approx(-11.0, abs=1e-4)
    assert figures["tone_lower_dbm"] == pytest.approx(-40.0, abs=1e-4)


def test_other_products_leave_every_reading_alone(tmp_path, conv_folder, capsys):
    write_pair(tmp_path, UPPER, LOWER, spurs=20e-3)
    plain = measured("conv", conv_folder, capsys)
    with_spurs = measured("conv", tmp_path, capsys)
    assert [name for name, _ in with_spurs] == [name for name, _ in plain]
    for (name, value), (_, reference) in zip(with_spurs, plain):
        assert value == pytest.approx(reference, abs=1e-4), name


def test_conv_prints_its_figures_in_order(conv_folder, capsys):
    figures = measured("conv", conv_folder, capsys)
    assert [name for name, _ in figures] == CONV_NAMES
    assert [value for name, value in figures if name == "gain_db"] == pytest.approx([UPPER[1], LOWER[1]], abs=1e-4)


# worst level and spreads

@pytest.mark.parametrize("upper_iip3, lower_iip3", [(-8.0, -9.3), (-9.3, -8.0)], ids=["lower level worse", "upper level worse"])
def test_lower_iip3_of_the_two_levels(tmp_path, capsys, upper_iip3, lower_iip3):
    write_pair(tmp_path, (-30.0, 17.0, upper_iip3, upper_iip3), (-40.0, 17.0, lower_iip3, lower_iip3))
    figures = by_name(measured("conv", tmp_path, capsys))
    assert figures["iip3_dbm"] == pytest.approx(-9.3, abs=1e-3)
    assert figures["iip3_upper_dbm"] == pytest.approx(upper_iip3, abs=1e-3)
    assert figures["iip3_lower_dbm"] == pytest.approx(lower_iip3, abs=1e-3)
    assert figures["iip3_spread_db"] == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("flip", [False, True], ids=["upper higher", "lower higher"])
def test_spreads_just_past_their_limits(tmp_path, capsys, flip):
    upper, lower = (-30.0, 17.0, -8.0, -8.0), (-40.0, 17.11, -8.51, -8.51)
    if flip:
        upper, lower = (-30.0, 17.11, -8.51, -8.51), (-40.0, 17.0, -8.0, -8.0)
    write_pair(tmp_path, upper, lower)
    figures = by_name(measured("conv", tmp_path, capsys))
    assert figures["iip3_spread_db"] == pytest.approx(0.51, abs=0.005)
    assert figures["gain_spread_db"] == pytest.approx(0.11, abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(-8.51, abs=0.005)


# IM3 sidebands

def sideband_row():
    rows = tomllib.loads((ROOT / "signoff/gilbert_mixer.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "iip3_sideband"]
    return row


@pytest.mark.parametrize("low, high", [(-8.0, -8.7), (-8.7, -8.0)], ids=["20 MHz worse", "2.5 MHz worse"])
def test_worse_sideband_sets_iip3(tmp_path, capsys, low, high):
    write_pair(tmp_path, (-30.0, 17.0, low, high), (-40.0, 17.0, low + 0.1, high + 0.1))
    figures = by_name(measured("conv", tmp_path, capsys))
    assert figures["iip3_dbm"] == pytest.approx(-8.7, abs=1e-3)
    assert figures["iip3_upper_dbm"] == pytest.approx(-8.7, abs=1e-3)
    assert figures["iip3_lower_dbm"] == pytest.approx(-8.6, abs=1e-3)
    assert (figures["iip3_2f1_f2_dbm"], figures["iip3_2f2_f1_dbm"]) == pytest.approx((low, high), abs=1e-3)
    assert figures["iip3_sideband_db"] == pytest.approx(low - high, abs=1e-3)


@pytest.mark.parametrize("upper_db, lower_db, expected_db", [(0.2, -0.4, -0.4), (-0.4, 0.2, -0.4), (-0.2, 0.4, 0.4),
                                                             (0.4, -0.2, 0.4)])
def test_sideband_difference_at_the_level_where_it_is_larger(tmp_path, capsys, upper_db, lower_db, expected_db):
    write_pair(tmp_path, (-30.0, 17.0, -8.0 + upper_db, -8.0), (-40.0, 17.0, -8.1 + lower_db, -8.1))
    figures = by_name(measured("conv", tmp_path, capsys))
    assert figures["iip3_sideband_db"] == pytest.approx(expected_db, abs=1e-3)


@pytest.mark.parametrize("edge, step, inside", [("max", 0.01, False), ("max", -0.01, True), ("min", -0.01, False),
                                                ("min", 0.01, True)])
def test_sideband_row_limits(tmp_path, capsys, edge, step, inside):
    row = sideband_row()
    sideband_db = row[edge] + step
    write_pair(tmp_path, (-30.0, 17.0, -8.0 + sideband_db, -8.0), (-40.0, 17.0, -8.0 + sideband_db / 2, -8.0))
    printed = by_name(measured("conv", tmp_path, capsys))["iip3_sideband_db"]
    assert printed == pytest.approx(sideband_db, abs=1e-4)
    assert (row["min"] <= printed <= row["max"]) == inside


@pytest.mark.parametrize("low_spread, high_spread", [(0.6, 0.4), (0.4, 0.6)], ids=["2.5 MHz moves more", "20 MHz moves more"])
def test_spread_of_the_sideband_that_moves_more(tmp_path, capsys, low_spread, high_spread):
    write_pair(tmp_path, (-30.0, 17.0, -8.0, -8.2), (-40.0, 17.0, -8.0 + low_spread, -8.2 - high_spread))
    figures = by_name(measured("conv", tmp_path, capsys))
    assert figures["iip3_spread_db"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("name", ["conv_upper.txt", "conv_lower.txt"])
def test_missing_20_mhz_product_names_its_file(tmp_path, name):
    write_pair(tmp_path, UPPER, LOWER)
    level = UPPER if name == "conv_upper.txt" else LOWER
    write_level(tmp_path / name, *level[:3], math.inf)
    done = command("conv", tmp_path)
    assert (done.returncode, done.stdout) == (2, "")
    (line,) = done.stderr.splitlines()
    assert name in line and "no tone at 20 MHz" in line


def test_window_of_two_common_periods(tmp_path, capsys):
    write_pair(tmp_path, UPPER, LOWER, window=2 * PLAN.period, steps_per_lo=8)
    figures = by_name(measured("conv", tmp_path, capsys))
    assert figures["iip3_upper_dbm"] == pytest.approx(min(UPPER[2:]), abs=1e-4)
    assert figures["iip3_2f1_f2_dbm"] == pytest.approx(min(UPPER[2], LOWER[2]), abs=1e-4)
    assert figures["iip3_2f2_f1_dbm"] == pytest.approx(min(UPPER[3], LOWER[3]), abs=1e-4)


def stretch_times(factor):
    """Scales every time from the window start, so the grid stays uniform and the window grows."""
    def edit(lines):
        rows = [line.split() for line in lines[1:]]
        start = float(rows[0][0])
        return [lines[0]] + [" ".join([f"{start + (float(row[0]) - start) * factor:.8e}", *row[1:]]) for row in rows]
    return edit


# 0.002 of a step inside and outside the bound of 0.01 step, both ways, as literals so that a changed bound fails
NEAR_WHOLE_STEPS = [(0.008, True), (-0.008, True), (0.012, False), (-0.012, False)]


@pytest.mark.parametrize("steps, accepted", NEAR_WHOLE_STEPS)
def test_whole_window_tolerance(tmp_path, conv_folder, capsys, steps, accepted):
    shutil.copytree(conv_folder, tmp_path / "run")
    intervals = round(PLAN.period * F_LO) * STEPS_PER_LO
    rewrite(tmp_path / "run/conv_upper.txt", stretch_times(1 + steps / intervals))
    assert main(["conv", "--dir", str(tmp_path / "run")], dict(CONDITIONS)) == (0 if accepted else 2)
    assert ("not a whole multiple" in capsys.readouterr().err) != accepted


@pytest.mark.parametrize("steps, accepted", NEAR_WHOLE_STEPS)
def test_uniform_grid_tolerance(tmp_path, dc_folder, capsys, steps, accepted):
    shutil.copytree(dc_folder, tmp_path / "run")
    rewrite(tmp_path / "run/dc_on.txt", shift_time(500, steps))
    assert main(["dc", "--dir", str(tmp_path / "run")], dict(CONDITIONS)) == (0 if accepted else 2)
    assert ("off the uniform grid" in capsys.readouterr().err) != accepted


@pytest.mark.parametrize("step, accepted", [(9.89, False), (9.91, True), (10.09, True), (10.11, False)])
def test_level_step_tolerance(tmp_path, capsys, step, accepted):
    write_pair(tmp_path, UPPER, (UPPER[0] - step, *LOWER[1:]))
    assert main(["conv", "--dir", str(tmp_path)], dict(CONDITIONS)) == (0 if accepted else 2)
    captured = capsys.readouterr()
    assert ("not the bench's step of 10 dB" in captured.err) != accepted
    if accepted:
        assert float(by_name(FIGURE.findall(captured.out))["tone_lower_dbm"]) == pytest.approx(UPPER[0] - step, abs=1e-4)


@pytest.mark.parametrize("periods, accepted", [(36, False), (37, True), (38, True)])
def test_dc_window_of_the_bench_periods(tmp_path, periods, accepted):
    write_dc_pair(tmp_path)
    write_dc(tmp_path / "dc_on.txt", 3.2, 560.0, ON_NODES, periods=periods)
    done = command("dc", tmp_path)
    assert done.returncode == (0 if accepted else 2)
    if not accepted:
        (line,) = done.stderr.splitlines()
        assert "dc_on.txt" in line and "shorter than the bench's 37" in line and done.stdout == ""


@pytest.mark.parametrize("steps, accepted", NEAR_WHOLE_STEPS)
def test_whole_lo_periods_tolerance(tmp_path, dc_folder, capsys, steps, accepted):
    shutil.copytree(dc_folder, tmp_path / "run")
    rewrite(tmp_path / "run/dc_on.txt", stretch_times(1 + steps / (37 * STEPS_PER_LO)))
    assert main(["dc", "--dir", str(tmp_path / "run")], dict(CONDITIONS)) == (0 if accepted else 2)
    assert ("not a whole number" in capsys.readouterr().err) != accepted


def test_dc_mean_of_a_drifting_node(tmp_path, capsys):
    # SA ramps from 0.4 V to 0.6 V across the window under LO ripple, so its true mean is 0.5 V,
    # and a window one point late or early reads 0.1 V / 1776 away
    write_dc_pair(tmp_path)
    offsets = grid(37 / F_LO)
    drift = [0.4 + 0.2 * at / offsets[-1] for at in offsets]
    ripple = signal(offsets, 0.0, [(0.05, F_LO, 0.4)])
    rewrite(tmp_path / "dc_on.txt", replace_column(4, [value + wave for value, wave in zip(drift, ripple)]))
    figures = by_name(measured("dc", tmp_path, capsys))
    assert figures["sa_v"] == pytest.approx(0.5, abs=2e-8)
    assert figures["sb_v"] == pytest.approx(ON_NODES[1], abs=1e-7)


def test_coarsest_grid_that_resolves_every_tone(tmp_path, capsys):
    # three points a LO period are the fewest above two a period of RF tone 2
    write_pair(tmp_path, UPPER, LOWER, steps_per_lo=3)
    figures = measured("conv", tmp_path, capsys)
    assert [value for name, value in figures if name == "gain_db"] == pytest.approx([UPPER[1], LOWER[1]], abs=1e-4)
    assert by_name(figures)["iip3_dbm"] == pytest.approx(min(LOWER[2:]), abs=1e-4)


@pytest.mark.parametrize("share, accepted", [(3 * RESOLUTION, True), (RESOLUTION / 3, False)])
def test_tone_under_the_printed_resolution(share, accepted):
    count = 64
    time = [index * 1e-9 for index in range(count + 1)]
    column = [math.cos(2 * math.pi * 3 * index / count) + share * math.cos(2 * math.pi * 5 * index / count)
              for index in range(count + 1)]
    waveform = Waveform(Path("case.txt"), time, {"v(out)": column})
    if accepted:
        assert waveform.tone("v(out)", 5, "5 MHz") == pytest.approx(share, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="no tone at 5 MHz"):
            waveform.tone("v(out)", 5, "5 MHz")


# refused inputs, each through the command line

def rewrite(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


def replace_word(row, column, word):
    def edit(lines):
        words = lines[row].split()
        words[column] = word
        lines[row] = " ".join(words)
        return lines
    return edit


def shift_time(row, steps):
    def edit(lines):
        words = lines[row].split()
        step = float(lines[2].split()[0]) - float(lines[1].split()[0])
        words[0] = f"{float(words[0]) + steps * step:.8e}"
        lines[row] = " ".join(words)
        return lines
    return edit


def coarse_conv(folder):
    write_level(folder / "conv_upper.txt", *UPPER, steps_per_lo=2)


def without_im3(folder):
    write_level(folder / "conv_upper.txt", *UPPER[:2], math.inf, UPPER[3])


def replace_column(column, values):
    def edit(lines):
        rows = [line.split() for line in lines[1:]]
        assert len(rows) == len(values)
        return [lines[0]] + [" ".join(word if index != column else f"{value:.8e}" for index, word in enumerate(row))
                             for row, value in zip(rows, values)]
    return edit


def zero_column(column):
    def edit(lines):
        return [lines[0]] + [" ".join(word if index != column else "0.0" for index, word in enumerate(line.split()))
                             for line in lines[1:]]
    return edit


def repeat_upper(folder):
    shutil.copy(folder / "conv_upper.txt", folder / "conv_lower.txt")


def swap_levels(folder):
    (folder / "conv_upper.txt").rename(folder / "upper.txt")
    (folder / "conv_lower.txt").rename(folder / "conv_upper.txt")
    (folder / "upper.txt").rename(folder / "conv_lower.txt")


def repeat_column(old, new):
    def edit(lines):
        return [lines[0].replace(old, new)] + lines[1:]
    return edit


def dc_window(**options):
    def edit(folder):
        write_dc(folder / "dc_on.txt", 3.2, 560.0, ON_NODES, **options)
    return edit


# name: (bench, file that the line must name, change to a good folder, environment)
REFUSED = {
    "lower level repeats the upper": ("conv", "conv_lower.txt", ("", repeat_upper), None),
    "levels swapped": ("conv", "conv_lower.txt", ("", swap_levels), None),
    "repeated column": ("conv", "conv_upper.txt", ("conv_upper.txt", repeat_column("v(emfp)-v(emfn)", "v(rfp)-v(rfn)  ")), None),
    "dc repeated column": ("dc", "dc_off.txt", ("dc_off.txt", repeat_column("v(sb) ", "v(sa) ")), None),
    "dc supply zero everywhere": ("dc", "dc_on.txt", ("dc_on.txt", zero_column(1)), None),
    "dc quad current zero everywhere": ("dc", "dc_on.txt", ("dc_on.txt", zero_column(2)), None),
    "dc reference current zero everywhere": ("dc", "dc_on.txt", ("dc_on.txt", zero_column(3)), None),
    "dc window half a LO period long": ("dc", "dc_on.txt", ("", dc_window(periods=37.5)), None),
    "dc window at two points a LO period": ("dc", "dc_on.txt", ("", dc_window(steps_per_lo=2)), None),
    "window one step short": ("conv", "conv_upper.txt", ("conv_upper.txt", lambda lines: lines[:-1]), None),
    "window truncated to half": ("conv", "conv_lower.txt", ("conv_lower.txt", lambda lines: lines[:len(lines) // 2 + 1]), None),
    "missing file": ("conv", "conv_lower.txt", ("conv_lower.txt", None), None),
    "NaN": ("conv", "conv_upper.txt", ("conv_upper.txt", replace_word(900, 1, "nan")), None),
    "-inf": ("conv", "conv_upper.txt", ("conv_upper.txt", replace_word(900, 2, "-inf")), None),
    "overflow": ("conv", "conv_upper.txt", ("conv_upper.txt", replace_word(900, 2, "1e999")), None),
    "garbled word": ("conv", "conv_lower.txt", ("conv_lower.txt", replace_word(77, 3, "2.5e-0x")), None),
    "field missing": ("conv", "conv_upper.txt", ("conv_upper.txt", lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:]), None),
    "field added": ("conv", "conv_upper.txt", ("conv_upper.txt", lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:]), None),
    "second block": ("conv", "conv_upper.txt", ("conv_upper.txt", lambda lines: lines + [""] + lines), None),
    "missing column": ("conv", "conv_upper.txt", ("conv_upper.txt", lambda lines: [lines[0].replace("v(emfp)-v(emfn)", "v(emfp)        ")] + lines[1:]), None),
    "no header": ("conv", "conv_upper.txt", ("conv_upper.txt", lambda lines: lines[1:]), None),
    "header only": ("conv", "conv_upper.txt", ("conv_upper.txt", lambda lines: lines[:1]), None),
    "non-uniform grid": ("conv", "conv_upper.txt", ("conv_upper.txt", shift_time(1000, 0.05)), None),
    "too few points": ("conv", "conv_upper.txt", ("", coarse_conv), None),
    "no EMF tone": ("conv", "conv_lower.txt", ("conv_lower.txt", zero_column(3)), None),
    "no IM3 product": ("conv", "conv_upper.txt", ("", without_im3), None),
    "garbled IF sample in the first 20 MHz period": ("conv", "conv_lower.txt", ("conv_lower.txt", replace_word(2000, 1, "-1.2e-3e")), None),
    "IF off the tone plan's grid": ("conv", "conv_upper.txt", None, dict(CONDITIONS, SIGNOFF_F_LO="1.8451e9")),
    "LO off the tone plan's grid": ("conv", "conv_upper.txt", None, dict(CONDITIONS, SIGNOFF_F_LO="1.8451e9", SIGNOFF_F_RF="1.8551e9")),
    "RF below the LO": ("conv", "SIGNOFF_F_RF", None, dict(CONDITIONS, SIGNOFF_F_RF="1.84e9")),
    "missing SIGNOFF_F_LO": ("conv", "SIGNOFF_F_LO", None, {name: value for name, value in CONDITIONS.items() if name != "SIGNOFF_F_LO"}),
    "missing SIGNOFF_RSRC_OHM": ("conv", "SIGNOFF_RSRC_OHM", None, {name: value for name, value in CONDITIONS.items() if name != "SIGNOFF_RSRC_OHM"}),
    "non-numeric SIGNOFF_F_RF": ("conv", "SIGNOFF_F_RF", None, dict(CONDITIONS, SIGNOFF_F_RF="1.85GHz")),
    "zero SIGNOFF_RSRC_OHM": ("conv", "SIGNOFF_RSRC_OHM", None, dict(CONDITIONS, SIGNOFF_RSRC_OHM="0")),
    "dc window one step short": ("dc", "dc_on.txt", ("dc_on.txt", lambda lines: lines[:-1]), None),
    "dc missing file": ("dc", "dc_off.txt", ("dc_off.txt", None), None),
    "dc missing column": ("dc", "dc_off.txt", ("dc_off.txt", lambda lines: [lines[0].replace("vload#branch", "vdd#branch  ")] + lines[1:]), None),
    "dc NaN": ("dc", "dc_on.txt", ("dc_on.txt", replace_word(300, 4, "NaN")), None),
    "dc garbled word": ("dc", "dc_on.txt", ("dc_on.txt", replace_word(300, 2, "0.3.1")), None),
    "dc garbled operating point": ("dc", "dc_off.txt", ("dc_off.txt", replace_word(1, 3, "0.3.1")), None),
    "dc missing VR column": ("dc", "dc_on.txt", ("dc_on.txt", lambda lines: [lines[0].replace("v(xdut.vr)", "v(vr)      ")] + lines[1:]), None),
    "dc missing VM column": ("dc", "dc_off.txt", ("dc_off.txt", lambda lines: [lines[0].replace("v(xdut.vm)", "v(xdut.vbp)")] + lines[1:]), None),
    "dc garbled VR": ("dc", "dc_on.txt", ("dc_on.txt", replace_word(300, 7, "0.52.6")), None),
    "dc VM cut from the operating point": ("dc", "dc_off.txt", ("dc_off.txt", lambda lines: [line.rsplit(None, 1)[0] for line in lines]), None),
    "dc operating point with a second row": ("dc", "dc_off.txt", ("dc_off.txt", lambda lines: lines + lines[1:]), None),
    "dc operating point with no row": ("dc", "dc_off.txt", ("dc_off.txt", lambda lines: lines[:1]), None),
    "dc transient where the operating point belongs": ("dc", "dc_off.txt", ("", lambda folder: shutil.copy(folder / "dc_on.txt", folder / "dc_off.txt")), None),
    "dc operating point without supply current": ("dc", "dc_off.txt", ("dc_off.txt", zero_column(1)), None),
    "dc operating point without reference current": ("dc", "dc_off.txt", ("dc_off.txt", zero_column(3)), None),
    "dc non-uniform grid": ("dc", "dc_on.txt", ("dc_on.txt", shift_time(200, -0.05)), None),
    "dc missing SIGNOFF_F_LO": ("dc", "SIGNOFF_F_LO", None, {}),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused_input_prints_one_line_and_no_figure(tmp_path, conv_folder, dc_folder, case):
    bench, named, change, environment = REFUSED[case]
    folder = tmp_path / "run"
    shutil.copytree(conv_folder if bench == "conv" else dc_folder, folder)
    if change:
        name, edit = change
        if edit is None:
            (folder / name).unlink()
        elif name:
            rewrite(folder / name, edit)
        else:
            edit(folder)
    done = command(bench, folder, environment)
    lines = done.stderr.strip().splitlines()
    assert (done.returncode, done.stdout) == (2, ""), done.stderr
    assert len(lines) == 1 and named in lines[0], done.stderr


def test_refused_run_folder(tmp_path):
    done = command("conv", None)
    assert (done.returncode, done.stdout) == (2, "")
    assert done.stderr.strip().splitlines() == ["measure: SIGNOFF_DIR: not set and no --dir given"]
    done = command("dc", None, None, "--dir", str(tmp_path / "absent"))
    assert (done.returncode, done.stdout, len(done.stderr.splitlines())) == (2, "", 1)
    assert "absent" in done.stderr


def test_refused_command_line(dc_folder):
    done = command("noise", dc_folder)
    assert (done.returncode, done.stdout) == (2, "")
    (line,) = done.stderr.splitlines()
    assert line.startswith("measure: command line: ") and "'noise'" in line


def test_crash_exits_1_with_one_line(dc_folder, capsys, monkeypatch):
    monkeypatch.setitem(BENCHES, "dc", lambda folder, environment: 1 / 0)
    assert main(["dc", "--dir", str(dc_folder)], dict(CONDITIONS)) == 1
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == ("", "measure: ZeroDivisionError (division by zero)\n")


def test_command_line_prints_only_figures(conv_folder, dc_folder):
    for bench, folder, names in ("conv", conv_folder, CONV_NAMES), ("dc", dc_folder, DC_NAMES):
        done = command(bench, folder)
        assert (done.returncode, done.stderr) == (0, "")
        found = [FIGURE.fullmatch(line) for line in done.stdout.splitlines()]
        assert all(found) and [match[1] for match in found] == names, done.stdout


def test_dir_option_wins_over_signoff_dir(conv_folder, tmp_path):
    done = command("conv", tmp_path, None, "--dir", str(conv_folder))
    assert done.returncode == 0 and done.stdout.count("gain_db = ") == 2


def test_only_the_standard_library(conv_folder):
    """signoff runs the post script under the system python3, which has neither pydantic nor yaml."""
    probe = ("import sys, runpy; sys.argv = ['measure', 'conv']; code = 0; before = set(sys.modules)\n"
             "try:\n    runpy.run_module('elemixsizer.measure', run_name='__main__')\n"
             "except SystemExit as done:\n    code = done.code\n"
             "loaded = {name.split('.')[0] for name in set(sys.modules) - before}\n"
             "outside = sorted(loaded - set(sys.stdlib_module_names) - {'elemixsizer'})\n"
             "print('outside =', len(outside), outside, file=sys.stderr); sys.exit(code)")
    python = shutil.which("python3")
    settings = dict(CONDITIONS, PATH=os.environ["PATH"], PYTHONPATH=str(ROOT / "src"), SIGNOFF_DIR=str(conv_folder))
    done = subprocess.run([python, "-c", probe], cwd=ROOT, env=settings, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stderr.strip() == "outside = 0 []"


# blank and garbled lines

def test_blank_lines_after_the_last_row(tmp_path, dc_folder, capsys):
    folder = shutil.copytree(dc_folder, tmp_path / "run")
    for name in ("dc_on.txt", "dc_off.txt"):
        (folder / name).write_text((folder / name).read_text() + "\n  \n")
    assert measured("dc", folder, capsys) == measured("dc", dc_folder, capsys)


@pytest.mark.parametrize("first, expected", [
    ("", "the first line holds no vector names"),
    ("1.00000000e-07 -3.2e-03 5.6e-04", "the first line holds no vector names"),
    ("\x00\x00\x1b[0m#?me vsupply#br", "no column time"),
], ids=["blank", "a row of numbers", "control characters"])
def test_garbled_first_line(tmp_path, dc_folder, first, expected):
    folder = shutil.copytree(dc_folder, tmp_path / "run")
    rewrite(folder / "dc_on.txt", lambda lines: [first] + lines)
    done = command("dc", folder)
    assert (done.returncode, done.stdout) == (2, "")
    (line,) = done.stderr.splitlines()
    assert f"dc_on.txt: {expected}" in line


# dc

def test_dc_means_over_whole_lo_periods(dc_folder, capsys):
    figures = measured("dc", dc_folder, capsys)
    assert [name for name, _ in figures] == DC_NAMES
    figures = by_name(figures)

    # the file holds -3.2 mA on the supply, 560 uA on the load, under ripple of a third of those
    assert figures["idd_ma"] == pytest.approx(3.2, rel=1e-6)
    assert figures["iq_on_ua"] == pytest.approx(280.0, rel=1e-6)
    assert figures["iq_off_ua"] == pytest.approx(250.0, rel=1e-6)
    assert (figures["sa_v"], figures["sb_v"]) == pytest.approx(ON_NODES[:2], abs=1e-7)
    assert (figures["sa_off_v"], figures["sb_off_v"]) == pytest.approx(OFF_NODES[:2], abs=1e-7)
    assert figures["ifcm_v"] == pytest.approx(1.0, abs=1e-7)
    assert figures["ifcm_off_v"] == pytest.approx(1.055, abs=1e-7)
    assert figures["iq_change_pct"] == pytest.approx(12.0, rel=1e-5)
    assert figures["vr_vm_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["vr_vm_off_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["iref_ua"] == pytest.approx(REFERENCE_ON_UA, rel=1e-6)
    assert figures["iref_off_ua"] == pytest.approx(REFERENCE_OFF_UA, rel=1e-6)


@pytest.mark.parametrize("error_mv", [1.0, -1.0, 0.0])
def test_dc_amplifier_error_keeps_its_sign(tmp_path, capsys, error_mv):
    vm = 0.48
    on = (*ON_NODES[:4], vm + error_mv / 1e3, vm)
    off = (*OFF_NODES[:4], vm - error_mv / 1e3, vm)
    write_dc(tmp_path / "dc_on.txt", 3.2, 560.0, on)
    write_op(tmp_path / "dc_off.txt", 3.1, 500.0, off)
    figures = by_name(measured("dc", tmp_path, capsys))
    assert figures["vr_vm_mv"] == pytest.approx(error_mv, abs=1e-4)
    assert figures["vr_vm_off_mv"] == pytest.approx(-error_mv, abs=1e-4)


@pytest.mark.parametrize("iq_on_ua, iq_off_ua, change_pct", [(180.0, 240.0, -25.0), (240.0, 180.0, 33.3333)])
def test_dc_quad_current_change(tmp_path, capsys, iq_on_ua, iq_off_ua, change_pct):
    figures = by_name(measured("dc", write_dc_pair(tmp_path, iq_on_ua, iq_off_ua), capsys))
    assert (figures["iq_on_ua"], figures["iq_off_ua"]) == pytest.approx((iq_on_ua, iq_off_ua), rel=1e-6)
    assert figures["iq_change_pct"] == pytest.approx(change_pct, rel=1e-5)


def test_dc_refuses_a_quad_without_current(tmp_path, capsys):
    write_dc_pair(tmp_path, 280.0, 0.0)
    rewrite(tmp_path / "dc_off.txt", zero_column(2))
    assert main(["dc", "--dir", str(tmp_path)], dict(CONDITIONS)) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "dc_off.txt" in captured.err


# tone plan

def product_name(plan, m, n):
    """The IF product m f1 + n f2 by its magnitude, with the larger coefficient positive, such as 2 f1 - f2."""
    larger = m if abs(m) > abs(n) else n if abs(n) > abs(m) else m * plan.f1 + n * plan.f2
    if larger < 0:
        m, n = -m, -n
    terms = sorted(((coefficient, tone) for coefficient, tone in ((m, "f1"), (n, "f2")) if coefficient),
                   key=lambda term: term[0] < 0)
    text = ""
    for coefficient, tone in terms:
        size = f"{abs(coefficient)} " if abs(coefficient) > 1 else ""
        text += f" {'-' if coefficient < 0 else '+'} {size}{tone}"
    return text[3:] if text.startswith(" + ") else text.strip()


def products_in_bin(plan, frequency, highest=4):
    """Every product |m f1 + n f2| with 0 < |m| + |n| <= highest that lands on a bin, with its order."""
    found = {}
    for m in range(-highest, highest + 1):
        for n in range(-highest, highest + 1):
            if 0 < abs(m) + abs(n) <= highest and abs(abs(m * plan.f1 + n * plan.f2) - frequency) < plan.spacing / 1000:
                found[product_name(plan, m, n)] = abs(m) + abs(n)
    return found


def test_tone_plan():
    assert (PLAN.f_if, PLAN.f_rf2, PLAN.f1, PLAN.f2, PLAN.im3_low, PLAN.im3_high) == pytest.approx(
        (5e6, 1.8575e9, 5e6, 12.5e6, 2.5e6, 20e6), rel=1e-12)
    assert PLAN.period == pytest.approx(400e-9, rel=1e-12)
    for label, frequency in PLAN.tones().items():
        assert frequency * PLAN.period == pytest.approx(round(frequency * PLAN.period), abs=1e-6), label
    with pytest.raises(ValueError):
        tone_plan(F_RF, F_LO)


def test_im3_bins_share_only_with_fourth_order_products():
    assert products_in_bin(PLAN, PLAN.im3_low) == {"2 f1 - f2": 3, "3 f1 - f2": 4}
    assert products_in_bin(PLAN, PLAN.im3_high) == {"2 f2 - f1": 3, "4 f1": 4}

    # nothing of order two or three besides IM3 itself, and the fundamentals alone in theirs
    for frequency in (PLAN.im3_low, PLAN.im3_high):
        assert len(products_in_bin(PLAN, frequency, highest=3)) == 1
    assert products_in_bin(PLAN, PLAN.f1) == {"f1": 1}
    assert products_in_bin(PLAN, PLAN.f2) == {"f2": 1}


def test_bin_finder_sees_the_old_plans_second_order_sharers():
    # with IF tone 2 at 1.5 f1 both IM3 bins held a second-order product
    old = dataclasses.replace(PLAN, f2=1.5 * PLAN.f1)
    assert products_in_bin(old, 2.5e6, highest=3) == {"2 f1 - f2": 3, "f2 - f1": 2}
    assert products_in_bin(old, 10e6, highest=3) == {"2 f2 - f1": 3, "2 f1": 2}
