"""The extractor's ideal transfer, iout = K*sqrt(vin) with K = sqrt(I4/(4R)), kept apart from the benches."""

import math

I4 = 20e-6
R = 50e3
FULL_SCALE_VIN = 2.5


class ModelError(ValueError):
    pass


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def gain(i4=I4, r=R):
    """K in A/V^0.5."""
    return math.sqrt(_positive(i4, "I4") / (4 * _positive(r, "R")))


def _root(vin):
    if isinstance(vin, bool) or not isinstance(vin, (int, float)) or not math.isfinite(vin) or vin < 0:
        raise ModelError(f"vin must be a number of at least 0 V, not {vin!r}")
    return math.sqrt(vin)


def ideal(vin, i4=I4, r=R):
    """The ideal output current at vin, in A."""
    return gain(i4, r) * _root(vin)


def full_scale(i4=I4, r=R):
    return ideal(FULL_SCALE_VIN, i4, r)


def _points(vins, iouts, least):
    vins, iouts = list(vins), list(iouts)
    if len(vins) != len(iouts):
        raise ModelError(f"{len(vins)} inputs against {len(iouts)} outputs")
    if len(vins) < least:
        raise ModelError(f"at least {least} points are needed, not {len(vins)}")
    for value in iouts:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"output {value!r} is not a number")
    return vins, iouts


def transfer_error_pct(vins, iouts, i4=I4, r=R):
    """Worst abs(iout - K*sqrt(vin)) over the points, in percent of K*sqrt(2.5 V)."""
    vins, iouts = _points(vins, iouts, 1)
    worst = max(abs(iout - ideal(vin, i4, r)) for vin, iout in zip(vins, iouts))
    return worst / full_scale(i4, r) * 100


def offset(vins, iouts):
    """Intercept of the least-squares line of iout against sqrt(vin), in A."""
    vins, iouts = _points(vins, iouts, 2)
    roots = [_root(vin) for vin in vins]
    count = len(roots)
    mean_x, mean_y = sum(roots) / count, sum(iouts) / count
    spread = sum((x - mean_x) ** 2 for x in roots)
    if spread == 0:
        raise ModelError("the inputs are all equal, so the line has no slope")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(roots, iouts)) / spread
    return mean_y - slope * mean_x
