from dataclasses import dataclass

# IF tone 2 over IF tone 1. At 2.5 the IM3 bins (2.5 and 20 MHz for a 5 MHz IF) hold no other
# product of order three or lower; each shares only with one of order four (3 f1 - f2, 4 f1).
IF2_RATIO = 2.5

# conv runs its two tone levels this far apart
LEVEL_STEP_DB = 10

# dc averages over this many whole LO periods (20.054 ns at 1.845 GHz)
DC_LO_PERIODS = 37


@dataclass(frozen=True)
class TonePlan:
    """Frequencies of the coherent two-tone test, in Hz, for a low-side LO."""

    f_lo: float
    f_rf: float
    f_rf2: float
    f_if: float
    f1: float
    f2: float
    im3_low: float
    im3_high: float

    @property
    def spacing(self):
        return self.f_if / 2

    @property
    def period(self):
        return 1 / self.spacing

    def tones(self):
        """Every tone that the window must hold whole periods of, by the name an error message gives it."""
        return {
            "RF tone 1": self.f_rf,
            "RF tone 2": self.f_rf2,
            "the LO": self.f_lo,
            "IF tone 1": self.f1,
            "IF tone 2": self.f2,
            "the IM3 product 2 f1 - f2": self.im3_low,
            "the IM3 product 2 f2 - f1": self.im3_high,
        }


def tone_plan(f_lo, f_rf):
    if not 0 < f_lo < f_rf:
        raise ValueError(f"the RF tone ({f_rf:g} Hz) must lie above the LO ({f_lo:g} Hz)")
    f_if = f_rf - f_lo
    f1, f2 = f_if, IF2_RATIO * f_if
    return TonePlan(f_lo=f_lo, f_rf=f_rf, f_rf2=f_lo + f2, f_if=f_if, f1=f1, f2=f2,
                    im3_low=abs(2 * f1 - f2), im3_high=2 * f2 - f1)
