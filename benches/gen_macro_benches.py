#!/usr/bin/env python3
"""Types out the macro benches: checkerboard, checkerboard_corners, read_access, supply_current, standby,
retention, and the array benches array_leakage and standby_blocks."""

from pathlib import Path

import macro_patterns as mp

HERE = Path(__file__).resolve().parent
# levels that the configuration does not list, because they hold other blocks; the array is listed,
# and the configuration supplies it, extracted from its layout
LEVELS_ABOVE_LEAVES = ["smidgeram", "smidgeram_io"]
PINS = ["CE", "WE"] + [f"A{bit}" for bit in range(6)] + [f"D{bit}" for bit in range(4)]


# RD of a read 1 rises after the slowest corner's RWL (about 100 ns behind CLK at slow_cold) and falls after
# the precharge has restored RBL
OUTPUT_PATH_RD_DELAY_NS = 150.0
OUTPUT_PATH_RD_HOLD_NS = 30.0


def ns(value):
    return f"{value:g}n"


def pin_values(cycle, select_expr=None, row_half_expr=None, data_expr=None):
    """Logic value of every input pin during one cycle, as expressions."""
    kind, row, select, data = cycle
    values = {"CE": "0" if kind == "idle" else "1", "WE": "1" if kind == "write" else "0"}
    select_bits = [str(select & 1), str(select >> 1)] if select_expr is None else select_expr
    values["A0"], values["A1"] = select_bits
    for bit in range(4):
        values[f"A{bit + 2}"] = str((row >> bit) & 1)
    if row_half_expr is not None:
        values["A5"] = row_half_expr
    for bit in range(4):
        values[f"D{bit}"] = str(data) if data_expr is None else data_expr
    return values


def hold_data(schedule, cycles):
    """Idle and read cycles keep the data of the cycle before them."""
    for index in range(1, len(schedule)):
        if cycles[index][0] != "write":
            for bit in range(4):
                schedule[index][f"D{bit}"] = schedule[index - 1][f"D{bit}"]


def complement(expr):
    return f"1-({expr})"


def source_lines(schedule, window=None, high="vdd"):
    """PWL input sources through 20 kohm, a 1 at the parameter high.

    schedule is a list of per-cycle pin values. Without a window a pin changes
    at the falling CLK edge before its cycle. With window = (setup, hold) it is
    valid only from setup before the rising edge to hold after it, and carries
    its complement outside, from the start of the run too.
    """
    lines = []
    for pin in PINS:
        events = []
        for index, values in enumerate(schedule):
            value = values[pin]
            if window is None:
                events.append((mp.cycle_start_ns(index), value))
            else:
                setup, hold = window
                rise = mp.clock_rise_ns(index)
                if index == 0:
                    events.append((0.0, complement(value)))
                events.append((rise - setup - mp.EDGE_NS / 2, value))
                events.append((rise + hold - mp.EDGE_NS / 2, complement(value)))
        points = []
        current = None
        for moment, value in events:
            if current is None:
                points.append(f"0 {{{high}*({value})}}")
            elif value != current:
                points.append(f"{ns(moment)} {{{high}*({current})}} {ns(moment + mp.EDGE_NS)} {{{high}*({value})}}")
            current = value
        lines.append(f"V{pin} {pin}_SRC 0 pwl(" + points[0])
        lines += [f"+ {point}" for point in points[1:]]
        lines.append("+ )")
        lines.append(f"R{pin} {pin}_SRC {pin} 20k")
    return lines


# A point every nanosecond along each clock edge. The stops it carries followed steps of 1.5 to 1.8 ns along the
# ramp; each point is a breakpoint, after which ngspice restarts with a step of a tenth of the gap, so a point
# every 0.5 ns cost about a tenth more time points than one every nanosecond (design notes, CPU of the landing
# check).
CLOCK_EDGE_STEP_NS = 1.0


def stepped_clock(first_clock, stop, high):
    """The bench clock as a PWL with a point every CLOCK_EDGE_STEP_NS along each edge, from cycle first_clock
    until stop. Each point is a breakpoint, so that ngspice cannot step across an edge in one go."""
    steps = int(round(mp.EDGE_NS / CLOCK_EDGE_STEP_NS))
    points = ["0 0"]
    index = first_clock
    while mp.clock_rise_ns(index) - mp.EDGE_NS / 2 < stop:
        for start, rising in ((mp.clock_rise_ns(index) - mp.EDGE_NS / 2, True),
                              (mp.clock_fall_ns(index) - mp.EDGE_NS / 2, False)):
            for step in range(steps + 1):
                share = step / steps if rising else 1 - step / steps
                points.append(f"{ns(start + step * CLOCK_EDGE_STEP_NS)} {{{high}*{share:g}}}")
        index += 1
    lines = ["VCLK CLK_SRC 0 pwl(" + points[0]]
    lines += ["+ " + " ".join(points[start:start + 8]) for start in range(1, len(points), 8)]
    lines.append("+ )")
    return lines


def common_lines(cycles, clock=True, body=None, supply="{vdd}", high="vdd", first_clock=0, stop=None,
                 stepped=False):
    """Supplies, clock, the macro (or the body given, such as the periphery alone) and the Q loads.

    supply is the value of both supply sources and high the parameter of a logic 1 on CLK. CLK stays low
    until the cycle first_clock. The run ends at stop, by default after the last cycle. A stepped clock
    has the same edges with a breakpoint every CLOCK_EDGE_STEP_NS along them.
    """
    stop = len(cycles) * mp.PERIOD_NS if stop is None else stop
    # The supply net is VDD_PIN, not VDD, which is also the name of the bench's parameter: ngspice put {vdd}
    # in place of the net VDD at the 107th place on the periphery's instance line, and the periphery ran
    # unpowered (design notes, "Failures and fixes"). The periphery's supplies now also come first.
    lines = [
        f"VDD VDD_PIN 0 {supply}",
        f"VDDA VDDA 0 {supply}",
    ]
    if clock and stepped:
        lines += stepped_clock(first_clock, stop, high)
    elif clock:
        lines.append(f"VCLK CLK_SRC 0 pulse(0 {{{high}}} {ns(mp.clock_rise_ns(first_clock) - mp.EDGE_NS / 2)} "
                     f"{ns(mp.EDGE_NS)} {ns(mp.EDGE_NS)} {ns(mp.PERIOD_NS / 2 - mp.EDGE_NS)} {ns(mp.PERIOD_NS)})")
    else:
        lines.append("VCLK CLK_SRC 0 0")
    lines += [
        "RCLK CLK_SRC CLK 20k",
    ]
    lines += (body or macro_lines)()
    lines += [
        "CQ0 Q0 0 10f",
        "CQ1 Q1 0 10f",
        "CQ2 Q2 0 10f",
        "CQ3 Q3 0 10f",
    ]
    return lines, stop


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def periphery_lines():
    inner = bus("BL", mp.COLUMNS) + bus("BLB", mp.COLUMNS) + bus("HS", 4) + bus("RGND", 4)
    inner += bus("WL", mp.ROWS) + bus("RWL", mp.ROWS) + bus("RD", mp.COLUMNS) + ["PCH_N"]
    return ["XM VDD_PIN VDDA 0 CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3",
            "+ " + " ".join(inner[:32]), "+ " + " ".join(inner[32:]),
            "+ smidgeram_periphery"]


def macro_lines():
    """The macro as its periphery (XM) and its array (XARRAY) side by side at the deck's top level.

    spice/smidgeram.spice joins the same two for a user. The array sits at the top level so that the
    configuration can put the extracted array in its place and rename a probe such as
    xarray.xr0c0.q to the extracted node xarray.xr0c0_q.
    """
    lines = periphery_lines()
    # HS and RGND of select c run down physical columns c, c+4, c+8 and c+12
    ports = bus("BL", mp.COLUMNS) + bus("BLB", mp.COLUMNS)
    ports += [f"HS{column % 4}" for column in range(mp.COLUMNS)]
    ports += [f"RGND{column % 4}" for column in range(mp.COLUMNS)]
    ports += bus("WL", mp.ROWS) + bus("RWL", mp.ROWS) + bus("RBL", mp.COLUMNS) + bus("RD", mp.COLUMNS)
    ports += ["PCH_N", "VDDA", "0"]
    lines.append("XARRAY " + " ".join(ports[:32]))
    for start in range(32, len(ports), 32):
        lines.append("+ " + " ".join(ports[start:start + 32]))
    lines.append("+ smidgeram_array")
    return lines


def cell(row, column, node="q"):
    return f"v(xarray.xr{row}c{column}.{node})"


def preload_lines(value_expr, high="vdd"):
    """.ic on Q of every cell at the parameter high; value_expr(row, column) gives 0/1 as an expression.

    QB is left to the latch. Forcing both nodes of all 256 cells made the operating
    point fail at slow_cold after gmin and source stepping.
    """
    lines = []
    for row in range(mp.ROWS):
        for column in range(mp.COLUMNS):
            lines.append(f".ic {cell(row, column)}={{{high}*({value_expr(row, column)})}}")
    return lines


def tight_tolerance_lines():
    """reltol=1e-4 on top of the configuration's options, for the March C- segments, whose record was made so."""
    # ngspice 45 retries a rejected time point from the failed Newton iterate, which PSP 103 does not limit,
    # so at the default reltol a run can stop at a clock edge, and at fast_hot, 0.65 V it accepts steps in
    # which the output latches flip. reltol=1e-4 carries every such run (design notes, Simulator stops).
    return [".options reltol=1e-4", ""]


def macro_tolerance_lines():
    """The tolerance of the whole-macro runs that the configuration's reltol cannot carry, on top of its options.

    Every deck that takes it takes the stepped clock of common_lines as well.
    """
    # reltol=1e-4 keeps each Newton solution tight, which carries the stops at clock edges and the output latch
    # flips at fast_hot, 0.65 V (design notes, Simulator stops). The truncation error may then be looser than
    # reltol=1e-4 alone makes it: with chgtol=1e-16 and trtol=14 the corner runs take about half its time points.
    # With REN one gate after the clock, two corner runs still stopped at clock edges, after steps of up to
    # 1.8 ns along the clock's ramp, and the stepped clock carries them (design notes, Read from the clock).
    return [".options reltol=1e-4 chgtol=1e-16 trtol=14", ""]


def control_lines(stop, saves, raw, extra=()):
    lines = [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves[:1]),
    ]
    for start in range(1, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))
    lines += [
        f"tran 1n {ns(stop)} 0 20n",
        f"write {raw}",
    ]
    lines += list(extra)
    lines += [".endc", ".end"]
    return lines


def header(title):
    return [f"* {title}, typed out by benches/gen_macro_benches.py; edit the script, not this deck",
            *[f".include spice/{level}.spice" for level in LEVELS_ABOVE_LEAVES],
            ""]


def cell_saves(nodes=("q",)):
    return [cell(row, column, node) for row in range(mp.ROWS) for column in range(mp.COLUMNS)
            for node in nodes]


def phase_saves():
    nets = ["clk", "xm.wrel_n", "pch_n", "xm.latch_open"]
    nets += [f"{net}{row}" for net in ("wl", "rwl") for row in (0, 15)]
    nets += [f"{net}{select}" for net in ("hs", "rgnd") for select in range(4)]
    return [f"v({net})" for net in nets]


def checkerboard():
    """Parametric in column_select, inverse and row_half, as the row's 'at' gives them."""
    cycles = mp.checkerboard_cycles(0, 0, 0)
    select_expr = ["column_select-2*floor(column_select/2)", "floor(column_select/2)"]
    schedule = []
    for kind, offset, _, _ in cycles:
        data = f"{offset}+column_select+inverse-2*floor(({offset}+column_select+inverse)/2)"
        schedule.append(pin_values((kind, offset, 0, 0), select_expr=select_expr, row_half_expr="row_half",
                                   data_expr=data))
    hold_data(schedule, cycles)

    def value(row, column):
        pattern = f"{row + column}+inverse-2*floor(({row + column}+inverse)/2)"
        target = f"(column_select=={column % 4})&&(row_half=={row // 8})"
        return f"({target}) ? 1-({pattern}) : ({pattern})"

    lines = header("checkerboard: 8 words written and read back, 0.55 V")
    lines += [".param column_select=0 inverse=0 row_half=0", ""]
    common, stop = common_lines(cycles, stop=mp.run_end_ns(cycles))
    lines += common + source_lines(schedule) + [""] + preload_lines(value) + [""]
    saves = ["v(q0)", "v(q1)", "v(q2)", "v(q3)"] + cell_saves()
    lines += control_lines(stop, saves, "checkerboard.raw")
    return lines


def checkerboard_corners():
    cycles = mp.corner_cycles()
    schedule = [pin_values(cycle) for cycle in cycles]
    hold_data(schedule, cycles)
    values = mp.preload(mp.corner_words(), 0)

    lines = header("checkerboard_corners: 8 words at every column select in rows 0 and 15, "
                   "inputs valid only around the rising edge")
    lines += macro_tolerance_lines()
    common, stop = common_lines(cycles, stop=mp.run_end_ns(cycles), stepped=True)
    lines += common + source_lines(schedule, window=(mp.SETUP_NS, mp.HOLD_NS)) + [""]
    lines += preload_lines(lambda row, column: str(values[(row, column)])) + [""]
    saves = ["v(q0)", "v(q1)", "v(q2)", "v(q3)"] + cell_saves(("q", "qb")) + phase_saves()
    lines += control_lines(stop, saves, "checkerboard_corners.raw")
    return lines


def plain_deck(title, cycles, values=None, clock=True, window=None, stop=None, tight=False):
    """Header, supplies, inputs and the preload (the plain checkerboard unless given) of a short macro bench.

    window is that of source_lines: with it every input arrives at the setup time. A tight deck takes the
    macro tolerance and the stepped clock.
    """
    schedule = [pin_values(cycle) for cycle in cycles]
    values = values or mp.preload([], 0)
    lines = header(title)
    if tight:
        lines += macro_tolerance_lines()
    common, stop = common_lines(cycles, clock, stop=stop, stepped=tight)
    lines += common + source_lines(schedule, window=window) + [""]
    lines += preload_lines(lambda row, column: str(values[(row, column)])) + [""]
    return lines, stop


def read_access():
    # At the configuration's tolerance three of its ten corner and supply points stopped with the timestep too
    # small about 25 ns after the timed read's CLK fall (design notes, Read from the clock).
    lines, stop = plain_deck("read_access: a 1 read after a 0 read on the slowest background, RWL and CLK to Q, "
                             "inputs at the setup time", mp.READ_ACCESS_CYCLES, mp.read_background(),
                             window=(mp.SETUP_NS, mp.HOLD_NS), stop=mp.run_end_ns(mp.READ_ACCESS_CYCLES),
                             tight=True)
    # the stages of bit 0 as well, to hold the model's stage terms against
    stages = ["v(rgnd0)", "v(rbl0)", "v(rd0)", "v(xm.xio.mrg0)"]
    saves = ["v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(rwl1)", "v(clk)"] + stages + cell_saves()
    lines += control_lines(stop, saves, "read_access.raw")
    return lines


def supply_current():
    # alternating write and read, every write flips its word
    words = [(2, 1), (5, 2), (9, 3), (12, 0)]
    cycles = [("idle", 0, 0, 0)]
    for row, select in words:
        data = 1 - mp.checker(row, select, 0)
        cycles += [("write", row, select, data), ("read", row, select, data)]
    # The average starts after the idle cycle and runs to the end of the last read's cycle, where the run ends.
    lines, stop = plain_deck("supply_current: alternating write and read at 2 MHz", cycles, tight=True)
    start = mp.cycle_start_ns(1)
    end = stop
    extra = [
        f"meas tran i_vdd avg i(VDD) from={ns(start)} to={ns(end)}",
        f"meas tran i_vdda avg i(VDDA) from={ns(start)} to={ns(end)}",
        "let i_avg_ua = -(i_vdd + i_vdda)*1e6",
        "let i_vdda_ua = -i_vdda*1e6",
        'echo "i_avg_ua = $&i_avg_ua"',
        'echo "i_vdda_ua = $&i_vdda_ua"',
    ]
    saves = ["i(VDD)", "i(VDDA)", "v(q0)"] + cell_saves()
    lines += control_lines(stop, saves, "supply_current.raw", extra)
    return lines


def standby():
    cycles = [("idle", 0, 0, 0)] * 2
    lines, stop = plain_deck("standby: macro idle with CLK stopped low, array current from VDDA", cycles, clock=False)
    extra = [
        f"meas tran i_vdda avg i(VDDA) from={ns(stop / 2)} to={ns(stop)}",
        f"meas tran i_vdd avg i(VDD) from={ns(stop / 2)} to={ns(stop)}",
        "let i_array_na = -i_vdda*1e9",
        "let i_periphery_na = -i_vdd*1e9",
        'echo "i_array_na = $&i_array_na"',
        'echo "i_periphery_na = $&i_periphery_na"',
    ]
    saves = ["i(VDD)", "i(VDDA)"] + cell_saves()
    lines += control_lines(stop, saves, "standby.raw", extra)
    return lines


def read_data_lines(cycles):
    """RD of each physical column through 20 kohm, high in the reads of a stored 1 as the read columns drive it."""
    lines = []
    for column in range(mp.COLUMNS):
        points = ["0 0"]
        for index, (kind, row, select, data) in enumerate(cycles):
            if kind == "read" and column % 4 == select and data:
                rise = mp.clock_rise_ns(index) + OUTPUT_PATH_RD_DELAY_NS
                fall = mp.clock_fall_ns(index) + OUTPUT_PATH_RD_HOLD_NS
                points.append(f"{ns(rise)} 0 {ns(rise + mp.EDGE_NS)} {{vdd}} "
                              f"{ns(fall)} {{vdd}} {ns(fall + mp.EDGE_NS)} 0")
        lines.append(f"VRD{column} RD{column}_SRC 0 pwl(" + " ".join(points) + ")")
        lines.append(f"RRD{column} RD{column}_SRC RD{column} 20k")
    return lines


def output_path():
    """The corner checkerboard's inputs into the periphery alone, RD driven as the array's reads would drive it."""
    cycles = mp.corner_cycles()
    schedule = [pin_values(cycle) for cycle in cycles]
    hold_data(schedule, cycles)

    lines = header("output_path: clock and REN drivers, merges and output latches through the corner checkerboard")
    # The array's lines carry only their drivers and the periphery's wire, and RD takes the 20 kohm of a
    # source in place of the read buffer.
    common, stop = common_lines(cycles, body=periphery_lines, stop=mp.run_end_ns(cycles))
    lines += common + source_lines(schedule, window=(mp.SETUP_NS, mp.HOLD_NS)) + [""]
    lines += read_data_lines(cycles) + [""]
    # the output latches start holding 0, as after a read of 0
    lines += [f".ic v(xm.xio.xql{bit}.x)={{vdd}}" for bit in range(4)] + [""]
    saves = ["v(clk)", "v(xm.ren)"] + [f"v(q{bit})" for bit in range(4)]
    saves += [f"v(xm.xio.xql{bit}.x)" for bit in range(4)] + [f"v(xm.xio.mrg{bit})" for bit in range(4)]
    lines += control_lines(stop, saves, "output_path.raw")
    return lines


def hold_array_lines(bit_lines="VDDA", rgnd="VDDA", off="WORD_OFF"):
    """The array alone at its hold levels: bit lines and RGND high, word lines and HS off, precharge on."""
    lines = []
    ports = [bit_lines] * (2 * mp.COLUMNS) + [off] * mp.COLUMNS + [rgnd] * mp.COLUMNS
    ports += [off] * (2 * mp.ROWS)
    ports += [f"RBL{column}" for column in range(mp.COLUMNS)]
    ports += [f"RD{column}" for column in range(mp.COLUMNS)]
    ports += [off, "VDDA", "0"]
    lines.append("XA " + " ".join(ports[:40]))
    for start in range(40, len(ports), 40):
        lines.append("+ " + " ".join(ports[start:start + 40]))
    lines.append("+ smidgeram_array")
    lines.append("")
    return lines


def retention():
    """The whole macro through a dip of both supplies to the row's vdd, then one read at each column select."""
    cycles = mp.retention_cycles()
    schedule = [pin_values(cycle) for cycle in cycles]
    hold_data(schedule, cycles)
    values = mp.preload([], 0)
    fall, rise = mp.RETENTION_FALL_NS, mp.RETENTION_RISE_NS
    stop = len(cycles) * mp.PERIOD_NS
    supply = (f"pwl(0 {{run_supply}} {ns(fall[0])} {{run_supply}} {ns(fall[1])} {{vdd}} "
              f"{ns(rise[0])} {{vdd}} {ns(rise[1])} {{run_supply}} {ns(stop)} {{run_supply}})")

    lines = header(f"retention: VDD and VDDA from {mp.RETENTION_SUPPLY_V:g} V down to vdd and back with CLK stopped, "
                   "then one read at each column select")
    # The row's vdd is the low point of the dip alone. Pins, clock and preload use run_supply.
    lines += [f".param run_supply={mp.RETENTION_SUPPLY_V:g}", ""]
    # At the configuration's tolerance the slow_cold run stopped with the timestep too small 167 ns after the first
    # read's clock fall.
    lines += macro_tolerance_lines()
    common, stop = common_lines(cycles, supply=supply, high="run_supply", first_clock=mp.RETENTION_QUIET_CYCLES,
                                stepped=True)
    lines += common + source_lines(schedule, high="run_supply") + [""]
    lines += preload_lines(lambda row, column: str(values[(row, column)]), high="run_supply") + [""]
    saves = ["v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(vdd_pin)", "v(vdda)"] + [f"v({net})" for net in mp.access_lines()] + cell_saves()
    lines += control_lines(stop, saves, "retention.raw")
    return lines


def array_leakage():
    """Array alone at its hold levels, all of its current from VDDA."""
    values = mp.preload([], 0)
    # no include, because the array's own configuration supplies the drawn and extracted array
    lines = ["* array_leakage: array alone holding the checkerboard, all of its current from VDDA, "
             "typed out by benches/gen_macro_benches.py; edit the script, not this deck", ""]
    lines += ["VDDA VDDA 0 {vdd}", "VWORD WORD_OFF 0 0", ""]
    lines += hold_array_lines()
    for row in range(mp.ROWS):
        for column in range(mp.COLUMNS):
            lines.append(f".ic v(xa.xr{row}c{column}.q)={{vdd*({values[(row, column)]})}}")
    saves = ["i(VDDA)"] + [f"v(xa.xr{row}c{column}.q)" for row in range(mp.ROWS) for column in range(mp.COLUMNS)]
    extra = [
        "meas tran i_vdda avg i(VDDA) from=1u to=2u",
        "let i_array_na = -i_vdda*1e9",
        'echo "i_array_na = $&i_array_na"',
    ]
    lines += [""] + control_lines(2000.0, saves, "array_leakage.raw", extra)
    return lines


def standby_blocks():
    """Standby current of the array, one read column and the column decoder, each on meters of its own."""
    values = mp.preload([], 0)
    lines = ["* standby_blocks: array, read column and column decoder idle as in standby, "
             "typed out by benches/gen_macro_benches.py; edit the script, not this deck",
             "* no include of the array: the configuration supplies it, extracted from its layout", ""]

    lines += [
        "* SUPPLIES AND IDLE LEVELS",
        "VDDA VDDA 0 {vdd}",
        "VBL BL_IDLE 0 {vdd}",
        "VRGND RGND_IDLE 0 {vdd}",
        "VOFF OFF 0 0",
        "VCOLUMN COLUMN_SUPPLY 0 {vdd}",
        "VDD VDD 0 {vdd}",
        "VDRIVER DRIVER_SUPPLY 0 {vdd}",
        "VDBL DRIVER_BL 0 {vdd}",
        "VDRGND DRIVER_RGND 0 {vdd}",
        "",
    ]

    # CLK low: precharge on, word lines, HS and enables off, bit lines and RGND at VDDA
    lines.append("* ARRAY")
    lines += hold_array_lines(bit_lines="BL_IDLE", rgnd="RGND_IDLE", off="OFF")

    lines += ["* ONE READ COLUMN WITHOUT CELLS",
              "XRC RBL_ALONE OFF RD_ALONE COLUMN_SUPPLY 0 smidgeram_read_column", ""]

    # Every input latch holds 0 as in the standby bench. The bit-line and RGND outputs are
    # held at VDDA by sources, so that each source carries its drivers' pull-down leakage.
    lines.append("* COLUMN DECODER")
    ports = ["OFF"] * 9 + [f"HS_IDLE{select}" for select in range(4)] + ["DRIVER_RGND"] * 4
    ports += ["DRIVER_BL"] * (2 * mp.COLUMNS) + ["VDD", "DRIVER_SUPPLY", "0"]
    lines.append("XCOL " + " ".join(ports[:40]))
    lines += ["+ " + " ".join(ports[40:]), "+ smidgeram_column_decoder", ""]

    expected = []
    for row in range(mp.ROWS):
        for column in range(mp.COLUMNS):
            value = values[(row, column)]
            expected.append((f"v(xa.xr{row}c{column}.q)", value))
            lines.append(f".ic v(xa.xr{row}c{column}.q)={{vdd*({value})}}")

    saves = ["v(VDDA)", "i(VDDA)", "i(VBL)", "i(VRGND)", "i(VCOLUMN)", "i(VDD)", "i(VDRIVER)", "i(VDBL)", "i(VDRGND)"]
    saves += [node for node, _ in expected]
    extra = ["", "* PRELOAD CHECK",
             "let last = length(time) - 1",
             "let half = v(vdda)[last] / 2",
             "let kept = 0"]
    for node, value in expected:
        test = "gt" if value else "lt"
        extra.append(f"let kept = kept + ({node}[last] {test} half)")
    cells = mp.ROWS * mp.COLUMNS
    extra += [f"if kept < {cells}",
              f'  echo "error: $&kept of {cells} cells kept their data"',
              "  quit 1",
              "end",
              "", "* CURRENT BY BLOCK"]
    start, stop = "500n", "1000n"
    for source, name in [("VDDA", "array_supply"), ("VBL", "array_bitline"), ("VRGND", "array_rgnd"),
                         ("VCOLUMN", "column"), ("VDD", "decoder_vdd"), ("VDRIVER", "decoder_vdda"),
                         ("VDBL", "bitline_drivers"), ("VDRGND", "rgnd_drivers")]:
        extra.append(f"meas tran {name} avg i({source}) from={start} to={stop}")
    extra += [
        "let i_array_na = -(array_supply + array_bitline + array_rgnd)*1e9",
        "let i_array_supply_na = -array_supply*1e9",
        "let i_array_bitline_na = -array_bitline*1e9",
        "let i_array_rgnd_na = -array_rgnd*1e9",
        "let i_read_column_na = -column*1e9",
        f"let i_cells_na = i_array_na - {mp.COLUMNS}*i_read_column_na",
        "let i_bitline_drivers_na = -bitline_drivers*1e9",
        "let i_rgnd_drivers_na = -rgnd_drivers*1e9",
        "let i_decoder_vdda_na = -decoder_vdda*1e9",
        "let i_decoder_vdd_na = -decoder_vdd*1e9",
        "let i_vdda_total_na = i_array_na + i_bitline_drivers_na + i_rgnd_drivers_na + i_decoder_vdda_na",
    ]
    for name in ["i_array_na", "i_array_supply_na", "i_array_bitline_na", "i_array_rgnd_na",
                 "i_read_column_na", "i_cells_na", "i_bitline_drivers_na", "i_rgnd_drivers_na",
                 "i_decoder_vdda_na", "i_decoder_vdd_na", "i_vdda_total_na"]:
        extra.append(f'echo "{name} = $&{name}"')
    lines += [""] + control_lines(1000.0, saves, "standby_blocks.raw", extra)
    return lines


def main():
    for name, builder in [("checkerboard", checkerboard),
                          ("checkerboard_corners", checkerboard_corners),
                          ("read_access", read_access),
                          ("supply_current", supply_current),
                          ("standby", standby),
                          ("retention", retention),
                          ("array_leakage", array_leakage),
                          ("standby_blocks", standby_blocks),
                          ("output_path", output_path)]:
        (HERE / f"{name}.sp").write_text("\n".join(builder()) + "\n")


if __name__ == "__main__":
    main()
