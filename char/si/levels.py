"""The SI logic levels: the ONE definition that every bench, report and test of the
library judges SI outputs with, the same everywhere: the stated swing that SI cells must
reach (the specification (Budrift — what the library is and what it must prove), section
"The CI contract").

I is the library's bias current, char/si/benchlib.py's I0 (20 uA, the reference into si_bias
that every slice's M3 copies). A current output is
    logic 1 when it carries more than 0.7 I (14 uA),
    logic 0 when it carries less than 0.2 I (4 uA),
and undefined in between. A voltage output (V-I input, I-V and tapered-buffer output) is
1 above 0.9 VDD and 0 below 0.1 VDD. These are the levels of the SI slices' measured
table (char/si/logic.py, reports/si_logic.md).
"""
from benchlib import I0  # noqa: F401  (the bias current: defined once, in the bench library)

HI_I_FRAC, LO_I_FRAC = 0.7, 0.2       # of I
HI_V_FRAC, LO_V_FRAC = 0.9, 0.1       # of VDD
HI_I, LO_I = HI_I_FRAC * I0, LO_I_FRAC * I0


def current_bit(i):
    """1, 0 or None (between the levels) for a current output."""
    return 1 if i > HI_I else 0 if i < LO_I else None


def voltage_bit(v, vdd):
    """1, 0 or None (between the levels) for a voltage output at supply vdd."""
    return 1 if v > HI_V_FRAC * vdd else 0 if v < LO_V_FRAC * vdd else None


def text():
    """The levels in words, for the reports."""
    return (f"current 1 > {HI_I * 1e6:g} µA ({HI_I_FRAC:g} I), 0 < {LO_I * 1e6:g} µA ({LO_I_FRAC:g} I), "
            f"I = {I0 * 1e6:g} µA; voltage 1 > {HI_V_FRAC:g} VDD, 0 < {LO_V_FRAC:g} VDD")
