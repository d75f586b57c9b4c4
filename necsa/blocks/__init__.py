"""The blocks the flow builds, in build order (the channel's system bench runs on
the bias block's netlists, so the bias block comes first)."""
from ..spec.table import BLOCKS as ORDER
from .bias import BLOCK as _bias
from .channel import BLOCK as _channel

BLOCKS = {"bias": _bias, "channel": _channel}
assert tuple(BLOCKS) == ORDER
