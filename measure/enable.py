"""Enable: supply power with en low, then time for every output to reach its quiescent current after en rises."""

import sys

from . import startup
from .report import run

# en rises at this time in the deck, and its transient stops here
ENABLE_S = 0.05
STOP_S = 0.65


def measure():
    return startup.settling_figures("enable_op.txt", "enable_tran.txt", ENABLE_S, STOP_S)


if __name__ == "__main__":
    sys.exit(run(measure))
