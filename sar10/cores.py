"""How many ngspice processes a bench may run side by side."""
import os


def side_by_side(wanted):
    """Half the cores this process may use, at least one and at most `wanted`.

    signoff runs other benches beside this one, and more ngspice processes than
    cores cost CPU time, not only wall time: with six converter processes on two
    cores a conversion took at least one and a half times the CPU time it takes
    with two.
    """
    return max(1, min(wanted, len(os.sched_getaffinity(0)) // 2))
