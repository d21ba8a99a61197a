"""The macro's write and read pattern, shared by the deck generator and its check."""

import random
from dataclasses import dataclass

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
IDLE_CYCLES = 2
READ_LAG = 4

# Rows in Gray order, with three column steps, so that every address bit is
# flipped between two neighbouring writes and a lost or merged bit is read back.
ADDRESSES = [0, 1, 5, 13, 9, 11, 27, 31, 23, 19, 18, 50, 54, 62, 58, 42, 46, 38, 34]


@dataclass(frozen=True)
class Cycle:
    op: str          # "write", "read" or "idle"
    address: int
    data: int        # written data, or expected read data


# Clock held high for 20 us in a write and in a read, after a short pattern.
HELD_HIGH_NS = 20000.0
CLOCK_HIGH_CYCLES = [Cycle("idle", 0, 0), Cycle("idle", 0, 0),
                     Cycle("write", 5, 0b1010), Cycle("read", 5, 0b1010),
                     Cycle("write", 9, 0b0110), Cycle("read", 9, 0b0110),
                     Cycle("read", 5, 0b1010), Cycle("idle", 0, 0)]
CLOCK_HIGH_HELD = {4, 5}


def word(address, complement):
    data = (address & 0xF) ^ (address >> 2)
    return data ^ 0xF if complement else data


def initial_words():
    """Every word starts as the complement of its first write, so that pass must flip each bit."""
    return [word(address, True) for address in range(64)]


def writes():
    return [(address, word(address, complement))
            for complement in (False, True) for address in ADDRESSES]


def cycles():
    """Idle cycles, then write and read slots in turn, each read four writes late.

    The first four slots hold a write alone and the last four a read alone, so no access
    cycle of the pattern is idle.
    """
    sequence = [Cycle("idle", 0, 0)] * IDLE_CYCLES
    stored = {}
    written = writes()
    for slot in range(len(written) + READ_LAG):
        if slot < len(written):
            address, data = written[slot]
            stored[address] = data
            sequence.append(Cycle("write", address, data))
        if slot >= READ_LAG:
            address, _ = written[slot - READ_LAG]
            sequence.append(Cycle("read", address, stored[address]))
    return sequence


# Seeded random pattern over all 64 words
RANDOM_SEED = 15
WORDS = 64
MIXED_CYCLES = 16


def random_cycles(seed=RANDOM_SEED, mixed=MIXED_CYCLES):
    """Idle cycles, every word written once in a random order, every word read in another, then mixed accesses.

    Data and orders come from random.Random(seed) alone, so a seed always gives the same pattern.
    """
    source = random.Random(seed)
    sequence = [Cycle("idle", 0, 0)] * IDLE_CYCLES
    stored = {}
    for address in source.sample(range(WORDS), WORDS):
        stored[address] = source.randrange(16)
        sequence.append(Cycle("write", address, stored[address]))
    for address in source.sample(range(WORDS), WORDS):
        sequence.append(Cycle("read", address, stored[address]))
    for _ in range(mixed):
        op = source.choice(["write", "write", "read", "read", "idle"])
        address = source.randrange(WORDS)
        if op == "write":
            stored[address] = source.randrange(16)
            sequence.append(Cycle("write", address, stored[address]))
        elif op == "read":
            sequence.append(Cycle("read", address, stored[address]))
        else:
            sequence.append(Cycle("idle", 0, 0))
    return sequence


def first_read(address):
    """Index of the first cycle that reads address."""
    return next(index for index, cycle in enumerate(cycles()) if cycle.op == "read" and cycle.address == address)


def edge_ns(index):
    """Rising CLK edge that starts cycle index."""
    return FIRST_EDGE_NS + index * PERIOD_NS
