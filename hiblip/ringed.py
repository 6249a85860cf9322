"""Guard rings as cells: alone, or drawn around a cell that a generator builds."""

from hiblip.cascode import cascode
from hiblip.errors import ParameterError
from hiblip.mirror import mirror
from hiblip.pair import diff_pair
from hiblip.rings import DEFAULT_WIDTH, standalone
from hiblip.sizes import check_parameters

ENCLOSED = {"mirror": mirror, "diff_pair": diff_pair, "cascode": cascode}


def resolve(around):
    """A generated cell, or a table naming one generator and its parameters as in the sweep."""
    if around is None or hasattr(around, "drawing"):
        return around
    if not isinstance(around, dict) or len(around) != 1:
        raise ParameterError("around", f"a generated cell or a table of one generator expected, got {around!r}")
    (kind, parameters), = around.items()
    if kind not in ENCLOSED:
        raise ParameterError("around", f"one of {', '.join(ENCLOSED)} expected, got {kind!r}")
    if not isinstance(parameters, dict):
        raise ParameterError("around", f"a table of {kind} parameters expected, got {parameters!r}")
    check_parameters(ENCLOSED[kind], parameters)
    return ENCLOSED[kind](**parameters)


def ptap_ring(width=None, height=None, ring=DEFAULT_WIDTH / 1000, around=None):
    """A p-tap ring with an opening of width x height um, alone or around a generated cell."""
    return standalone("ptap", width, height, ring, resolve(around), False)


def nwell_ring(width=None, height=None, ring=DEFAULT_WIDTH / 1000, around=None, filled=None):
    """An n-tap ring in an n-well with an opening of width x height um.

    The well fills the opening when the ring stands alone and follows the ring as a loop
    around another cell, unless filled says otherwise."""
    around = resolve(around)
    if filled is None:
        filled = around is None
    return standalone("nwell", width, height, ring, around, filled)
