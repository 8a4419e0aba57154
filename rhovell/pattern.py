"""Access sequence of the array benches."""

from dataclasses import dataclass

PERIOD_NS = 50.0
EDGE_NS = 0.15
WORDS = 16
BITS = 16
IDLE_CYCLES = 2


@dataclass(frozen=True)
class Access:
    cycle: int
    write: bool
    address: int
    word: int

    @property
    def rise_ns(self):
        return clock_rise_ns(self.cycle)

    @property
    def fall_ns(self):
        return self.rise_ns + PERIOD_NS / 2


def clock_rise_ns(cycle):
    return PERIOD_NS * (cycle + 1)


def checkerboard(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def checkerboard_sequence():
    """Checkerboard written and read, then its inverse, after two idle cycles."""
    accesses = []
    cycle = IDLE_CYCLES
    for inverse in (False, True):
        for write in (True, False):
            for address in range(WORDS):
                accesses.append(Access(cycle, write, address, checkerboard(address, inverse)))
                cycle += 1
    return accesses


def total_cycles(accesses):
    return max(access.cycle for access in accesses) + 1
