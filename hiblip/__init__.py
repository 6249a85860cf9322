"""SKY130 analog layout primitives drawn with klayout.db."""

from hiblip.errors import ParameterError
from hiblip.mirror import mirror
from hiblip.ringed import nwell_ring, ptap_ring, shared_ring

__all__ = ["ParameterError", "mirror", "nwell_ring", "ptap_ring", "shared_ring"]
