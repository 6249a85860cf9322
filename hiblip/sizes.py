"""Checks of parameters and device sizes shared by the generators."""

import inspect

from hiblip import tech
from hiblip.errors import ParameterError
from hiblip.mos import TERMINAL

SPLITS = (1, 2, 4)

# room for straps, clearance and the ring beyond the gates, taken generously
MARGIN = 50_000


def device_size(device, w, l, kit, w_name="w", l_name="l"):
    info = tech.device(device, kit)
    w_nm = tech.to_nm(w, w_name)
    l_nm = tech.to_nm(l, l_name)
    if w_nm < info["min_w"]:
        raise ParameterError(w_name, f"{w} um is below the kit's minimum of {info['min_w'] / 1000} um for {device}")
    if l_nm < info["min_l"]:
        raise ParameterError(l_name, f"{l} um is below the kit's minimum of {info['min_l'] / 1000} um for {device}")
    return info, w_nm, l_nm


def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(name, f"a whole number of at least 1 expected, got {value!r}")


def check_parameters(generator, parameters):
    """A name that the generator does not take, or one it needs, as a ParameterError rather than
    the TypeError of the call."""
    kind = generator.__name__
    accepted = inspect.signature(generator).parameters
    for key in parameters:
        if key not in accepted:
            raise ParameterError(key, f"{kind} has no such parameter (it takes {', '.join(accepted)})")
    for key, parameter in accepted.items():
        if parameter.default is inspect.Parameter.empty and key not in parameters:
            raise ParameterError(key, f"{kind} needs this parameter")


def splits(gates, multiple=2):
    """The numbers of gates a finger can be drawn as, so that every gate count is a multiple of
    `multiple`, least first."""
    return [split for split in SPLITS if all(count * split % multiple == 0 for count in gates)]


def least_w(info, split):
    step = split * tech.GRID
    return -(-split * info["min_w"] // step) * step


def drawn_width(info, w, w_nm, split, w_name="w", why="these finger counts are drawn"):
    """The width of one drawn gate when every finger is drawn as `split` gates."""
    if split == 1:
        return w_nm
    step = split * tech.GRID
    least = least_w(info, split)
    if w_nm % step or w_nm < least:
        raise ParameterError(w_name, f"{why} as {split} gates a finger, so W must be a multiple of "
                             f"{step / 1000:g} um and at least {least / 1000:g} um, got {w} um")
    return w_nm // split


def split_fingers(info, w, w_nm, gates, multiple=2, w_name="w"):
    """The number of gates each finger is drawn as, so that every gate count is a multiple
    of `multiple`, and the drawn gate width. The total width of every device is unchanged."""
    split = splits(gates, multiple)[0]
    return split, drawn_width(info, w, w_nm, split, w_name)


def check_row(gates, l_nm, w_nm, ring_nm, l_name="l", w_name="w"):
    """Refuse a row of `gates` gates, dummies included, and a height of w_nm that would reach past
    the layout's 32-bit coordinates, where KLayout would stop with a TypeError."""
    for name, extent in ((l_name, gates * (l_nm + TERMINAL)), (w_name, w_nm)):
        if extent + 2 * ring_nm + MARGIN > tech.LARGEST:
            raise ParameterError(name, f"the cell would reach beyond the {tech.LARGEST / 1e6:g} mm that a layout "
                                 "coordinate can hold")


def split_fits(info, w_nm, split):
    """Whether a finger of w_nm can be drawn as `split` gates on the grid and at the kit's minimum."""
    return split == 1 or (w_nm % (split * tech.GRID) == 0 and w_nm >= least_w(info, split))
