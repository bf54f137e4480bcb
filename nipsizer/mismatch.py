import math

from nipsizer import NipsizerError, kit

# A of sigma(R)/R = A / sqrt(W * L * segments) in % um, fitted at tt by studies/resistor_mismatch
# (make study-resistor_mismatch), 200 fixed-seed samples of each chain with the kit's mismatch libraries
PELGROM_PCT_UM = {"rppd": 1.72, "rhigh": 5.14}

# the bound on Zt takes the nominal error and this many standard deviations of R
SIGMAS = 3


def resistor_sigma_pct(kind, w_um, l_um, segments):
    """Standard deviation of a series chain of equal segments in % of its value, from the fitted area law."""
    if kind not in PELGROM_PCT_UM or kind not in kit.RESISTORS:
        raise NipsizerError(f"resistor {kind!r} has no fitted mismatch; nipsizer knows {', '.join(sorted(PELGROM_PCT_UM))}")
    width = _positive(w_um, "w_um")
    length = _positive(l_um, "l_um")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise NipsizerError(f"segments must be a whole number of 1 or more, not {segments!r}")
    return PELGROM_PCT_UM[kind] / math.sqrt(width * length * segments)


def zt_bound_pct(zt_error_pct, sigma_pct):
    """The nominal Zt error's magnitude plus SIGMAS standard deviations of R, in %."""
    error = _finite(zt_error_pct, "zt_error_pct")
    sigma = _finite(sigma_pct, "sigma_pct")
    if sigma < 0:
        raise NipsizerError(f"sigma_pct must not be negative, not {sigma_pct!r}")
    return abs(error) + SIGMAS * sigma


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NipsizerError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise NipsizerError(f"{name} must be positive, not {value!r}")
    return value
