"""Access sequences of the macro benches, shared by the deck generator and the post scripts."""

ROWS = 16
COLUMNS = 16
PERIOD_NS = 500.0
RISE_NS = 250.0      # CLK 50 % rise inside each cycle
EDGE_NS = 10.0

# setup and hold windows of the corner checkerboard, from the pin table
SETUP_NS = 40.0
HOLD_NS = 40.0


def physical_column(bit, select):
    return 4 * bit + select


def checker(row, column, inverse):
    """Stored value of the physical checkerboard."""
    return (row + column + inverse) % 2


# The figures of an access are all in by this long after its CLK fall: Q is sampled 150 ns after it, and the
# trailing-edge order is judged until the next rise. A run therefore ends here after its last access, with no
# idle cycle after it.
ACCESS_TAIL_NS = RISE_NS


def run_end_ns(cycles):
    last = max(index for index, cycle in enumerate(cycles) if cycle[0] != "idle")
    return clock_fall_ns(last) + ACCESS_TAIL_NS


def write_then_read(words, inverse):
    """(kind, row, select, data) per cycle: every word written, then every word read, from the first cycle on.

    The run starts at its first write. The operating point already has the latches open on the first word, as
    they would be after an idle cycle, so an idle cycle ahead of it would add nothing that a figure uses.
    """
    cycles = [("write", row, select, checker(row, select, inverse)) for row, select in words]
    cycles += [("read", row, select, checker(row, select, inverse)) for row, select in words]
    return cycles


# CHECKERBOARD AT TYPICAL
# cycles 0..7 write, 8..15 read
def checkerboard_words(select, row_half):
    return [(8 * row_half + index, select) for index in range(8)]


def checkerboard_cycles(select, inverse, row_half):
    return write_then_read(checkerboard_words(select, row_half), inverse)


# CHECKERBOARD AT THE CORNERS
# every column select, rows 0 and 15, alternating rows so that opposite data follow
def corner_words():
    return [(0, 0), (15, 0), (0, 1), (15, 1), (0, 2), (15, 2), (0, 3), (15, 3)]


def corner_cycles():
    return write_then_read(corner_words(), 0)


def preload(targets, inverse):
    """Initial value of every cell: the pattern, and its complement in the target words."""
    target_cells = {(row, physical_column(bit, sel)) for row, sel in targets for bit in range(4)}
    values = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = checker(row, column, inverse)
            values[(row, column)] = 1 - value if (row, column) in target_cells else value
    return values


# READ ACCESS
# Row 1 holds 0000 at select 1 and 1111 at select 0, whose columns hold 1 in every row. The second read is timed.
READ_ACCESS_CYCLES = [("read", 1, 1, 0), ("read", 1, 0, 1)]
TIMED_READ = 1


def read_background():
    """The checkerboard with every cell of the columns of select 0 at 1.

    A read of row 1 at select 0 then finds the other 15 cells of each read column at 1, each with its N7 on,
    hanging its N8 drain on RBL. That charge makes it the slowest read of a 1.
    """
    values = preload([], 0)
    for bit in range(4):
        for row in range(ROWS):
            values[(row, physical_column(bit, 0))] = 1
    return values


def final(targets, inverse):
    """Expected value of every cell after the run: the pattern everywhere."""
    return {(row, column): checker(row, column, inverse)
            for row in range(ROWS) for column in range(COLUMNS)}


def cycle_start_ns(index):
    return index * PERIOD_NS


def clock_rise_ns(index):
    return index * PERIOD_NS + RISE_NS


def clock_fall_ns(index):
    return (index + 1) * PERIOD_NS


def access_lines():
    """The nets that must stay at rest while no access runs: every WL and RWL, and HS of each column select."""
    return [f"{net}{row}" for net in ("wl", "rwl") for row in range(ROWS)] + [f"hs{select}" for select in range(4)]


# RETENTION
# Both supplies dip from the run supply to the row's vdd with CLK stopped and every input low, and one word
# of each column select is read once they are back. Each read gives the opposite data of the one before.
RETENTION_SUPPLY_V = 0.55
RETENTION_FALL_NS = (1000.0, 2000.0)
RETENTION_RISE_NS = (7000.0, 8000.0)
RETENTION_QUIET_CYCLES = 18          # CLK first rises in cycle 18, 1 us after the supplies are back


def retention_words():
    return [(0, 0), (15, 2), (7, 1), (8, 3)]


def retention_cycles():
    cycles = [("idle", 0, 0, 0)] * RETENTION_QUIET_CYCLES
    cycles += [("read", row, select, checker(row, select, 0)) for row, select in retention_words()]
    cycles.append(("idle", 0, 0, 0))
    return cycles


def retention_check_ns():
    """Storage nodes are judged here, after the dip and before any input moves."""
    return cycle_start_ns(RETENTION_QUIET_CYCLES)
