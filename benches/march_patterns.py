"""March C- over the 64 words, split into segments that each start from the fault-free state."""

import macro_patterns as mp

WORDS = 64
BITS = 4
SEGMENT_OPERATIONS = 32

# Before M0 the state of a march is undefined. Every cell starts at 1, so that every write of M0 flips
# its word.
INITIAL = 1

# name, address order, operations as (kind, value)
ELEMENTS = [
    ("M0", "up", [("write", 0)]),
    ("M1", "up", [("read", 0), ("write", 1)]),
    ("M2", "up", [("read", 1), ("write", 0)]),
    ("M3", "down", [("read", 0), ("write", 1)]),
    ("M4", "down", [("read", 1), ("write", 0)]),
    ("M5", "up", [("read", 0)]),
]


def word_row(word):
    return word >> 2


def word_select(word):
    return word & 3


def word_cells(word):
    return [(word_row(word), mp.physical_column(bit, word_select(word))) for bit in range(BITS)]


def cell_word(row, column):
    return 4 * row + column % 4


def addresses(order):
    if order == "up":
        return list(range(WORDS))
    if order == "down":
        return list(range(WORDS - 1, -1, -1))
    raise ValueError(f"unknown address order {order!r}")


def operations():
    """Every operation of the march in order, as (element, word, kind, value)."""
    sequence = []
    for element, order, steps in ELEMENTS:
        for word in addresses(order):
            for kind, value in steps:
                sequence.append((element, word, kind, value))
    return sequence


def segments(length=SEGMENT_OPERATIONS):
    """(first, last + 1) operation indices of each segment. No segment crosses an element."""
    bounds = []
    start = 0
    sequence = operations()
    while start < len(sequence):
        element = sequence[start][0]
        end = start
        while end < len(sequence) and end - start < length and sequence[end][0] == element:
            end += 1
        bounds.append((start, end))
        start = end
    return bounds


def words_before(index):
    """Value of every word in a fault-free march before operation index."""
    state = [INITIAL] * WORDS
    for element, word, kind, value in operations()[:index]:
        if kind == "write":
            state[word] = value
    return state


def cell_values(words):
    """Value of every cell, (row, column) to 0 or 1, for one value a word."""
    return {cell: words[word] for word in range(WORDS) for cell in word_cells(word)}


def segment_operations(bounds):
    start, end = bounds
    return operations()[start:end]


def segment_cycles(bounds):
    """(kind, row, select, data) for each cycle: an idle cycle, the operations, an idle cycle."""
    cycles = [("idle", 0, 0, 0)]
    for element, word, kind, value in segment_operations(bounds):
        cycles.append((kind, word_row(word), word_select(word), value))
    cycles.append(("idle", 0, 0, 0))
    return cycles


def expected_reads(bounds):
    """(cycle index, operation index, element, word, value) of every read in a segment."""
    start, end = bounds
    reads = []
    for offset, (element, word, kind, value) in enumerate(segment_operations(bounds)):
        if kind == "read":
            reads.append((offset + 1, start + offset, element, word, value))
    return reads
