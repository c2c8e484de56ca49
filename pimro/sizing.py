import math

# LENGTH SHIFTS (um)
GLOBAL_SIGMA_L = 0.002
GLOBAL_SIGMAS = 4
MISMATCH_SIGMA_L = 0.002  # at the reference area, Pelgrom scaling
MISMATCH_REFERENCE_AREA = 0.65 * 0.15  # um^2
MISMATCH_SIGMAS = 3
MISMATCH_SCALE = 2  # training reaches twice the nominal mismatch

# MODEL BINS (um)
# eta0 of the shortest nfet_01v8 bins reaches zero at about 0.150 um, where the slope of delay
# against length changes.
LENGTH_EDGES = {
    "sky130_fd_pr__nfet_01v8": (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2),
    "sky130_fd_pr__pfet_01v8": (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2),
}
KINK_LENGTH = 0.150

# SLOPE COMPARISON
SLOPE_STEP = 0.001  # um, half the global sigma
SLOPE_AGREEMENT = 0.10  # largest forward-backward difference over their mean


class SizingError(ValueError):
    pass


def _size(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name}={value!r} is not a positive size in um")
    return float(value)


def mismatch_sigma(w, l):
    """Nominal length mismatch sigma in um of a w x l um device."""
    area = _size("w", w) * _size("l", l)
    return MISMATCH_SIGMA_L * math.sqrt(MISMATCH_REFERENCE_AREA / area)


def length_shift(w, l):
    """Largest length shift in um: 4 global sigmas plus 3 sigmas of twice the nominal mismatch."""
    return GLOBAL_SIGMAS * GLOBAL_SIGMA_L + MISMATCH_SIGMAS * MISMATCH_SCALE * mismatch_sigma(w, l)


def length_range(w, l):
    shift = length_shift(w, l)
    return l - shift, l + shift


def length_bin(model, l):
    """Length bounds in um of the model bin that holds a drawn length."""
    if model not in LENGTH_EDGES:
        raise SizingError(f"{model}: no length bins known (known: {', '.join(sorted(LENGTH_EDGES))})")
    edges = LENGTH_EDGES[model]
    for low, high in zip(edges, edges[1:]):
        if low <= _size("l", l) < high:
            return low, high
    raise SizingError(f"{model} l={l:g}: outside every length bin ({edges[0]:g} to {edges[-1]:g} um)")


def check_length(model, w, l):
    """Length range of a device, or SizingError when it leaves its model bin or reaches the kink."""
    low, high = length_bin(model, l)
    lmin, lmax = length_range(w, l)
    floor = max(low, KINK_LENGTH)
    if lmin <= floor or lmax >= high:
        raise SizingError(f"{model} w={w:g} l={l:g}: length range {lmin:.5f} to {lmax:.5f} um leaves "
                          f"{floor:.3f} to {high:.3f} um (bin {low:.3f} to {high:.3f}, kink at {KINK_LENGTH:.3f})")
    return lmin, lmax


def slope_difference(backward, forward):
    """Forward minus backward slope over their mean."""
    for name, value in (("backward", backward), ("forward", forward)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} slope {value!r} is not a number")
    if backward * forward <= 0:
        raise SizingError(f"slopes {backward:g} and {forward:g} do not share a sign, so they cannot be compared")
    return (forward - backward) / ((forward + backward) / 2)


def slopes_agree(backward, forward):
    return abs(slope_difference(backward, forward)) <= SLOPE_AGREEMENT
