"""Checks of device sizes shared by the generators."""

from hiblip import tech
from hiblip.errors import ParameterError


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


def split_fingers(info, w, w_nm, gates, multiple=2, w_name="w"):
    """The number of gates each finger is drawn as, so that every gate count is a multiple
    of `multiple`, and the drawn gate width. The total width of every device is unchanged."""
    for split in (1, 2, 4):
        if all(count * split % multiple == 0 for count in gates):
            break
    drawn = w_nm // split
    if split > 1:
        if w_nm % (split * tech.GRID):
            raise ParameterError(w_name, f"these finger counts are drawn as {split} gates a finger, so W must be a "
                                 f"multiple of {split * tech.GRID / 1000:g} um, got {w} um")
        if drawn < info["min_w"]:
            raise ParameterError(w_name, f"these finger counts are drawn as {split} gates a finger, so W must be "
                                 f"at least {split * info['min_w'] / 1000:g} um, got {w} um")
    return split, drawn
