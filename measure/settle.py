"""Bias settling across a measurement window"""

from .spectrum import phasor


def drift(time, nodes, t0, t1, span):
    """Change of each node's mean from the window's first span to its last."""
    result = {}
    for name, node in nodes.items():
        start = phasor(time, node, 0, t0, t0 + span).real
        end = phasor(time, node, 0, t1 - span, t1).real
        result[name] = (start, end, abs(start - end))
    return result
