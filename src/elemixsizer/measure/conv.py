import math
from dataclasses import dataclass

from .tones import LEVEL_STEP_DB
from .waveform import MeasureError, read_waveform

# the IF through the bench's low-pass, which passes the IF bins and stops the LO and the sum products
OUTPUT = "v(if_meas)"
PINS = "v(rfp)-v(rfn)"
SOURCE = "v(emfp)-v(emfn)"

# the two files' tones must lie the level step apart within this, so that a swap or a repeat is refused
STEP_TOLERANCE_DB = 0.1


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def iip3_dbm(tone_dbm, fundamental, product):
    return tone_dbm + 20 * math.log10(fundamental / product) / 2


@dataclass(frozen=True)
class Level:
    gain_db: float
    tone_dbm: float
    iip3_low_dbm: float
    iip3_high_dbm: float

    @property
    def iip3_dbm(self):
        return min(self.iip3_low_dbm, self.iip3_high_dbm)

    @property
    def sideband_db(self):
        return self.iip3_low_dbm - self.iip3_high_dbm


def read_level(path, plan, rsrc_ohm):
    waveform = read_waveform(path, [OUTPUT, PINS, SOURCE])
    tones = plan.tones()

    # whole periods
    waveform.multiple_of(plan.period, "the tone plan's common period")
    bins = {label: waveform.periods(frequency, label) for label, frequency in tones.items()}
    fastest = max(bins, key=bins.get)
    waveform.resolves(bins[fastest], fastest)

    # bins
    def tone(name, label):
        return waveform.tone(name, bins[label], f"{tones[label] / 1e6:.6g} MHz")

    output = tone(OUTPUT, "IF tone 1")
    low = tone(OUTPUT, "the IM3 product 2 f1 - f2")
    high = tone(OUTPUT, "the IM3 product 2 f2 - f1")
    pins = tone(PINS, "RF tone 1")
    source = tone(SOURCE, "RF tone 1")

    # available power of one tone from the differential source of 2 rsrc_ohm
    tone_dbm = dbm(source ** 2 / (8 * 2 * rsrc_ohm))
    return Level(gain_db=20 * math.log10(output / pins), tone_dbm=tone_dbm,
                 iip3_low_dbm=iip3_dbm(tone_dbm, output, low), iip3_high_dbm=iip3_dbm(tone_dbm, output, high))


def figures(folder, plan, rsrc_ohm):
    upper = read_level(folder / "conv_upper.txt", plan, rsrc_ohm)
    lower = read_level(folder / "conv_lower.txt", plan, rsrc_ohm)
    step = upper.tone_dbm - lower.tone_dbm
    if abs(step - LEVEL_STEP_DB) > STEP_TOLERANCE_DB:
        raise MeasureError(folder / "conv_lower.txt", f"its tone of {lower.tone_dbm:.2f} dBm lies {step:.2f} dB under "
                                                      f"conv_upper.txt's, not the bench's step of {LEVEL_STEP_DB} dB")

    # sidebands
    sideband_db = max(upper.sideband_db, lower.sideband_db, key=abs)
    spread_db = max(abs(upper.iip3_low_dbm - lower.iip3_low_dbm), abs(upper.iip3_high_dbm - lower.iip3_high_dbm))
    return [
        ("gain_db", upper.gain_db),
        ("gain_db", lower.gain_db),
        ("iip3_dbm", min(upper.iip3_dbm, lower.iip3_dbm)),
        ("iip3_upper_dbm", upper.iip3_dbm),
        ("iip3_lower_dbm", lower.iip3_dbm),
        ("iip3_2f1_f2_dbm", min(upper.iip3_low_dbm, lower.iip3_low_dbm)),
        ("iip3_2f2_f1_dbm", min(upper.iip3_high_dbm, lower.iip3_high_dbm)),
        ("iip3_sideband_db", sideband_db),
        ("iip3_spread_db", spread_db),
        ("gain_spread_db", abs(upper.gain_db - lower.gain_db)),
        ("tone_upper_dbm", upper.tone_dbm),
        ("tone_lower_dbm", lower.tone_dbm),
    ]
