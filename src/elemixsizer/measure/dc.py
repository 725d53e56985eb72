from .tones import DC_LO_PERIODS
from .waveform import MeasureError, read_operating_point, read_waveform

SUPPLY = "vsupply#branch"
LOAD = "vload#branch"
REFERENCE = "vref#branch"
NODES = ["v(sa)", "v(sb)", "v(ifp)", "v(ifn)", "v(xdut.vr)", "v(xdut.vm)"]


def point_figures(value):
    """Supply and quad current and node voltages from a function that gives each vector's value."""
    return {
        "idd_ma": -value(SUPPLY) * 1e3,
        "iq_ua": value(LOAD) / 2 * 1e6,
        "iref_ua": value(REFERENCE) * 1e6,
        "sa_v": value("v(sa)"),
        "sb_v": value("v(sb)"),
        "ifcm_v": (value("v(ifp)") + value("v(ifn)")) / 2,
        "vr_vm_mv": (value("v(xdut.vr)") - value("v(xdut.vm)")) * 1e3,
    }


def read_running(path, f_lo):
    waveform = read_waveform(path, [SUPPLY, LOAD, REFERENCE, *NODES])
    periods = waveform.periods(f_lo, "the LO")
    if periods < DC_LO_PERIODS:
        raise MeasureError(path, f"window of {periods} LO periods is shorter than the bench's {DC_LO_PERIODS}")
    waveform.resolves(periods, "the LO")

    # a current that never flows through its source reads 0 at every point
    for name in (SUPPLY, LOAD, REFERENCE):
        if not any(waveform.columns[name]):
            raise MeasureError(path, f"{name} is 0 at every point")
    return point_figures(waveform.mean)


def read_still(path):
    """The LO-off operating point, where nothing moves, so no transient is needed."""
    point = read_operating_point(path, [SUPPLY, LOAD, REFERENCE, *NODES])
    for name in (SUPPLY, REFERENCE):
        if point[name] == 0:
            raise MeasureError(path, f"{name} is 0")
    return point_figures(point.__getitem__)


def figures(folder, f_lo):
    running = read_running(folder / "dc_on.txt", f_lo)
    still = read_still(folder / "dc_off.txt")
    if still["iq_ua"] == 0:
        raise MeasureError(folder / "dc_off.txt", f"{LOAD} is exactly 0, so the quad current's change has no reference")
    return [
        ("idd_ma", running["idd_ma"]),
        ("iq_on_ua", running["iq_ua"]),
        ("sa_v", running["sa_v"]),
        ("sb_v", running["sb_v"]),
        ("ifcm_v", running["ifcm_v"]),
        ("iq_off_ua", still["iq_ua"]),
        ("sa_off_v", still["sa_v"]),
        ("sb_off_v", still["sb_v"]),
        ("ifcm_off_v", still["ifcm_v"]),
        ("iq_change_pct", 100 * (running["iq_ua"] - still["iq_ua"]) / still["iq_ua"]),
        ("vr_vm_mv", running["vr_vm_mv"]),
        ("vr_vm_off_mv", still["vr_vm_mv"]),
        ("iref_ua", running["iref_ua"]),
        ("iref_off_ua", still["iref_ua"]),
    ]
