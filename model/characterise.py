#!/usr/bin/env python3
"""Characterise the real-number model at one corner from block simulations, and hold it to the macro."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import macro_patterns as mp  # noqa: E402
from macro_post import read_access_ns  # noqa: E402
from smidgeram_meas.access import access_time, crossings  # noqa: E402
from smidgeram_meas.preload import preload_misses  # noqa: E402
from smidgeram_meas.rawfile import read_raw, vector  # noqa: E402
from smidgeram_meas.worst import worst_of  # noqa: E402

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
READ_COLUMNS = [mp.physical_column(bit, 0) for bit in range(4)]  # the columns of select 0
READ_ROW = 1
RAMP_NS = (20.0, 60.0)
Q_LOAD_FF = 10.0     # the datasheet's Q load


class CharacterisationError(RuntimeError):
    pass


# SIMULATION

def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def write_spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise CharacterisationError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    (folder() / ".spiceinit").write_text("\n".join(lines) + "\n")


def side_by_side(*calls):
    """Run independent simulations at once, each its own single-threaded ngspice process with its own deck,
    log and raw file in the run folder, and return their results in the order given. An error in any of
    them is raised here once all have ended."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in calls]
        return [future.result() for future in futures]


def includes():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def simulate(name, lines):
    """Run one deck in the run folder and return its raw file's plots."""
    deck = folder() / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder() / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"timestep too small|simulation\(s\) aborted|Error", text):
        raise CharacterisationError(f"{name}: ngspice failed, see {log}")
    raw = folder() / f"{name}.raw"
    if not raw.is_file():
        raise CharacterisationError(f"{name}: no raw file")
    return read_raw(raw)


def only_plot(plots, kind):
    chosen = [plot for plot in plots if plot["plotname"].startswith(kind)]
    if len(chosen) != 1:
        raise CharacterisationError(f"expected one {kind} plot, found {len(chosen)}")
    return chosen[0]


def array_capacitors():
    """The extracted array's capacitors as (net, net, farad)."""
    capacitors = []
    inside = False
    for line in Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "smidgeram_array"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            capacitors.append((words[1], words[2], float(words[3])))
    return capacitors


def net_capacitance(net, other=None):
    """Extracted capacitance of one array net, in F: all of it with coupling counted as to ground, or
    only its coupling to another net."""
    total = sum(value for first, second, value in array_capacitors()
                if net in (first, second) and (other is None or other in (first, second)))
    if total <= 0:
        raise CharacterisationError(f"no extracted capacitance on {net}" + (f" to {other}" if other else ""))
    return total


# BLOCKS

def read_column_dc(vdd):
    """Trip point of the read buffer and keeper current over the RBL swing, in DC."""
    lines = ["* model characterisation: read column in DC", *includes(),
             f"VSUP SUP 0 {vdd}",
             f"VRBL RBL 0 {vdd}",
             "VCOLUMN RBL RBL_COLUMN 0",
             "XCOLUMN RBL_COLUMN SUP RD SUP 0 smidgeram_read_column",
             ".control", "dc VRBL 0 {:g} 0.002".format(vdd), "write read_column.raw", ".endc", ".end"]
    plot = only_plot(simulate("read_column", lines), "DC")
    rbl = vector(plot, "v(rbl)")
    keeper = -vector(plot, "i(vcolumn)")
    rd = vector(plot, "v(rd)")

    marks = crossings(rbl, rd, vdd / 2)
    if len(marks) != 1 or marks[0][1] != -1:
        raise CharacterisationError("the read buffer does not switch once over the RBL sweep")
    trip = marks[0][0]
    swing = rbl >= trip
    if np.count_nonzero(swing) < 10:
        raise CharacterisationError("too few points between the trip point and VDD")
    return {"TRIP_POINT_V": trip,
            "KEEPER_CURRENT_UA": float(np.mean(keeper[swing])) * 1e6}


def leakage(vdd):
    """Hold leakage of one cell (both states), one read column and the column decoder's VDDA stages.

    In the macro the drivers' outputs are held by their own pull-ups, so the current that their outputs
    draw from the holding source here is also the drivers' own.
    """
    cell = "SUP SUP OFF OFF OFF SUP SUP SUP"  # BL BLB WL HS RWL RBL RGND VDDA
    lines = ["* model characterisation: standby leakage", *includes(),
             f"VSUP SUP 0 {vdd}",
             "VOFF OFF 0 0",
             "VHIGH SINK_HIGH 0 0",
             "VLOW SINK_LOW 0 0",
             "VREADCOLUMN SINK_COLUMN 0 0",
             f"VDRIVER DRIVER_SUPPLY 0 {vdd}",
             f"VDRIVEN DRIVEN 0 {vdd}",
             f"XHIGH {cell} SINK_HIGH smidgeram_bitcell",
             f"XLOW {cell} SINK_LOW smidgeram_bitcell",
             "XCOLUMN RBL_IDLE OFF RD_IDLE SUP SINK_COLUMN smidgeram_read_column",
             "XDRIVERS " + " ".join(["OFF"] * 9) + " HS0 HS1 HS2 HS3 " + " ".join(["DRIVEN"] * 36)
             + " SUP DRIVER_SUPPLY 0 smidgeram_column_decoder",
             f".ic v(xhigh.q)={vdd} v(xhigh.qb)=0 v(xlow.q)=0 v(xlow.qb)={vdd}",
             ".control", "tran 1n 400n 0 10n", "write leakage.raw", ".endc", ".end"]
    plot = only_plot(simulate("leakage", lines), "Transient")
    time = vector(plot, "time")
    late = time >= 200e-9

    # idle current from a transient, since an operating point can leave a latch between its states
    def value(name):
        return float(np.trapezoid(vector(plot, name)[late], time[late]) / (time[-1] - 200e-9))

    if value("v(xhigh.q)") < vdd / 2 or value("v(xlow.q)") > vdd / 2:
        raise CharacterisationError("a leakage cell did not hold its state")
    # the cells and the read column sink into their own VSS sources, the drivers draw from theirs
    cells = (value("i(vhigh)") + value("i(vlow)")) / 2
    return {"CELL_LEAKAGE_NA": cells * 1e9,
            "COLUMN_LEAKAGE_NA": value("i(vreadcolumn)") * 1e9,
            "DRIVER_LEAKAGE_NA": -(value("i(vdriver)") + value("i(vdriven)")) * 1e9}


def array_lines(vdd, rgnd, rwl):
    """The extracted array with every RBL, RD and storage node named and every cell preloaded with the
    read access deck's background, its RGND of select 0 and RWL of the read row on the nets given, and every
    other line idle; then the saves of its storage nodes."""
    values = mp.read_background()
    nets = ["SUP"] * 32 + ["OFF"] * 16                                  # BL, BLB released to VDDA, HS
    nets += [rgnd if column in READ_COLUMNS else "SUP" for column in range(mp.COLUMNS)]
    nets += ["OFF"] * 16 + [rwl if row == READ_ROW else "OFF" for row in range(mp.ROWS)]
    nets += [f"RBL{column}" for column in range(mp.COLUMNS)] + [f"RD{column}" for column in range(mp.COLUMNS)]
    nets += ["SUP", "SUP", "0"]                                          # PCH_N off, VDDA, VSS
    lines = ["XARRAY " + " ".join(nets[:40])]
    lines += ["+ " + " ".join(nets[start:start + 40]) for start in range(40, len(nets), 40)]
    lines.append("+ smidgeram_array")
    lines += [f".ic v(xarray.xr{row}c{column}_q)={vdd * values[(row, column)]:g}"
              for row in range(mp.ROWS) for column in range(mp.COLUMNS)]
    saves = "save " + " ".join(f"v(xarray.xr{row}c{column}_q)"
                               for row in range(mp.ROWS) for column in range(mp.COLUMNS))
    return lines, saves, values


def rbl_capacitance(vdd, trip):
    """RBL capacitance of the extracted array over the swing to the trip point.

    Two ramps of different length move the same charge into the capacitance, while the keeper and leakage
    move charge in proportion to time, so the two charges give the capacitance alone.
    """
    short, long = RAMP_NS
    points = [(0, vdd), (20, vdd), (20 + short, trip), (40 + short, trip), (60 + short, vdd),
              (80 + short, vdd), (80 + short + long, trip), (100 + short + long, trip)]
    pwl = " ".join(f"{time:g}n {level:.6g}" for time, level in points)
    array, cell_saves, values = array_lines(vdd, "OFF", "OFF")
    lines = ["* model characterisation: RBL capacitance of the extracted array", *includes(),
             f"VSUP SUP 0 {vdd}",
             "VOFF OFF 0 0",
             f"VRAMP RAMP 0 pwl({pwl})"]
    # a series resistor on each RBL, since ideal sources in parallel across the extracted coupling
    # capacitors stopped the run at its first time point
    for column in READ_COLUMNS:
        lines.append(f"VRBL{column} RAMP FEED{column} 0")
        lines.append(f"RRBL{column} FEED{column} RBL{column} 1k")
    saves = " ".join(f"i(vrbl{column})" for column in READ_COLUMNS)
    lines += array + [".control", f"save v(ramp) {saves}", cell_saves,
              f"tran 0.05n {100 + short + long:g}n 0 0.25n", "write rbl_capacitance.raw", ".endc", ".end"]
    plot = only_plot(simulate("rbl_capacitance", lines), "Transient")
    check_preload(plot, values, vdd)

    time = vector(plot, "time")
    windows = ((20e-9, (20 + short) * 1e-9), ((80 + short) * 1e-9, (80 + short + long) * 1e-9))
    capacitances = [two_ramp_capacitance(time, vector(plot, f"i(vrbl{column})"), *windows, vdd - trip)
                    for column in READ_COLUMNS]
    couplings = [net_capacitance(f"RBL{column}", f"RGND{column}") for column in READ_COLUMNS]
    return {"RBL_CAPACITANCE_FF": worst_of(capacitances, "max") * 1e15,
            "RBL_GROUND_COUPLING_FF": worst_of(couplings, "min") * 1e15}


def two_ramp_capacitance(time, current, short, long, swing):
    """Capacitance from the current into a node over two falling ramps of the same swing, in F.

    short and long are the (begin, end) times of the ramps. A steady current moves charge in proportion to
    a ramp's length, and the capacitance the same charge in both, so the two charges separate them.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    lengths = [end - begin for begin, end in (short, long)]
    if swing <= 0 or not 0 < lengths[0] < lengths[1]:
        raise ValueError("need a positive swing and a short ramp before a longer one")
    charges = []
    for begin, end in (short, long):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 3:
            raise ValueError("too few points in a ramp")
        charges.append(-float(np.trapezoid(current[inside], time[inside])))
    return (charges[0] * lengths[1] - charges[1] * lengths[0]) / (swing * (lengths[1] - lengths[0]))


def periphery_pins(vdd):
    """CLK and the input pins through 20 kohm, CE high from the second cycle, reading row 1."""
    lines = [f"VCLK CLK_SRC 0 pulse(0 {vdd} {mp.RISE_NS - mp.EDGE_NS / 2:g}n {mp.EDGE_NS:g}n {mp.EDGE_NS:g}n "
             f"{mp.PERIOD_NS / 2 - mp.EDGE_NS:g}n {mp.PERIOD_NS:g}n)",
             "RCLK CLK_SRC CLK 20k",
             f"VCE CE_SRC 0 pwl(0 0 {mp.PERIOD_NS:g}n 0 {mp.PERIOD_NS + mp.EDGE_NS:g}n {vdd})",
             "RCE CE_SRC CE 20k"]
    for pin in ["WE", "A0", "A1", "A3", "A4", "A5", "D0", "D1", "D2", "D3"]:
        lines.append(f"R{pin} OFF {pin} 20k")
    lines.append("RA2 SUP A2 20k")
    return lines


def clock_to_rwl(vdd, parameters_rbl):
    """CLK pin to the read word line, and from it until the read ground is down, periphery with the
    extracted loads of one RWL and of the RGND line of select 0."""
    rwl_wire = net_capacitance(f"RWL{READ_ROW}")
    rgnd_wire = sum(net_capacitance(f"RGND{column}") for column in READ_COLUMNS)
    inner = [f"BL{column}" for column in range(16)] + [f"BLB{column}" for column in range(16)]
    inner += [f"HS{select}" for select in range(4)] + [f"RGND{select}" for select in range(4)]
    inner += [f"WL{row}" for row in range(16)] + [f"RWL{row}" for row in range(16)]
    inner += ["OFF"] * 16 + ["PCH_N"]                                    # RD held low
    lines = ["* model characterisation: CLK to RWL and RGND", *includes(),
             f".include {ROOT / 'spice/smidgeram.spice'}", f".include {ROOT / 'spice/smidgeram_io.spice'}",
             f"VSUP SUP 0 {vdd}", "VOFF OFF 0 0",
             *periphery_pins(vdd),
             "XM SUP SUP 0 CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3",
             "+ " + " ".join(inner[:40]), "+ " + " ".join(inner[40:]), "+ smidgeram_periphery",
             # the cells' gates and diffusions as kit devices, and the extracted wire
             f"XLRWL 0 RWL{READ_ROW} 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=16",
             "XLRGND RGND0 0 RGND0 0 sg13_lv_nmos w=25.6u l=0.13u ng=16",
             f"CRWL RWL{READ_ROW} 0 {rwl_wire:.4g}",
             f"CRGND RGND0 0 {rgnd_wire:.4g}",
             # the four cells that the read selects, each on a precharged RBL, load RGND with their current
             *[f"XREAD{bit} SUP SUP OFF OFF RWL{READ_ROW} RBL{bit} RGND0 SUP 0 smidgeram_bitcell" for bit in range(4)],
             *[f"CRBL{bit} RBL{bit} 0 {parameters_rbl:.4g}" for bit in range(4)],
             ".ic " + " ".join(f"v(xread{bit}.q)={vdd} v(xread{bit}.qb)=0 v(rbl{bit})={vdd}" for bit in range(4)),
             ".control", f"save v(clk) v(rwl{READ_ROW}) v(rgnd0)", f"tran 0.1n {2 * mp.PERIOD_NS:g}n 0 1n",
             "write clock_to_rwl.raw", ".endc", ".end"]
    plot = only_plot(simulate("clock_to_rwl", lines), "Transient")
    time = vector(plot, "time")
    window = ((mp.PERIOD_NS + mp.EDGE_NS) * 1e-9, 2 * mp.PERIOD_NS * 1e-9)
    rwl = vector(plot, f"v(rwl{READ_ROW})")
    delay = access_time(time, vector(plot, "v(clk)"), rwl, vdd / 2, window=window)
    # RGND down to a tenth of VDDA: by then its fall has coupled RBL down and the read stack conducts fully
    falls = [moment for moment, way in crossings(time, vector(plot, "v(rgnd0)"), 0.1 * vdd)
             if way == -1 and window[0] <= moment <= window[1]]
    if len(falls) != 1:
        raise CharacterisationError("RGND does not fall once in the read")
    rises = [moment for moment, way in crossings(time, rwl, vdd / 2) if way == 1 and window[0] <= moment]

    # The read's RWL and RGND edges, from 20 ns before RWL rises, for the output path deck. They end
    # before RWL falls and then hold, so that the output path is timed in full even where the read
    # would outlast the clock's high phase.
    begin = rises[0] - 20e-9
    ends = [moment for moment, way in crossings(time, rwl, 0.95 * vdd) if way == -1 and moment > rises[0]]
    end = ends[0] if ends else time[-1]
    kept = (time >= begin) & (time <= end)
    edges = {"time": time[kept] - begin, "rwl": rwl[kept], "rgnd": vector(plot, "v(rgnd0)")[kept]}
    return {"CLOCK_TO_RWL_NS": delay * 1e9,
            "READ_GROUND_LAG_NS": max(0.0, falls[0] - rises[0]) * 1e9}, edges


def pwl(edges, name):
    points = " ".join(f"{moment * 1e9:.4f}n {level:.5f}" for moment, level in zip(edges["time"], edges[name]))
    return f"pwl({points})"


def edge_time(time, signal, low, high):
    """10 to 90 % transition time of the last edge of a signal, scaled to the whole swing, in s."""
    marks = []
    for level in (low, high):
        found = crossings(time, signal, level)
        if not found:
            raise CharacterisationError("an edge does not cross its 10 or 90 % level")
        marks.append(found[-1][0])
    return abs(marks[1] - marks[0]) / 0.8


def read_current(vdd, parameters, edges):
    """Mean current of one read stack in a read, from RGND down until RBL is a tenth of VDDA below the trip
    point.

    In a read RBL couples into Q through N7, which droops by about 30 mV at slow_cold, and RGND sits a few
    mV above ground under the current of the four read cells. Near threshold each costs a large share of
    the stack's DC current, so the current is taken from a transient: one cell discharging the extracted
    RBL capacitance, coupled to RGND as in the array, with RWL and RGND replaying the periphery deck.
    """
    coupling = parameters["RBL_GROUND_COUPLING_FF"]
    ground = parameters["RBL_CAPACITANCE_FF"] - coupling
    lines = ["* model characterisation: read stack in a read", *includes(),
             f"VSUP SUP 0 {vdd}", "VOFF OFF 0 0",
             f"VRWL RWL 0 {pwl(edges, 'rwl')}",
             f"VRGND RGND 0 {pwl(edges, 'rgnd')}",
             "XCELL SUP SUP OFF OFF RWL RBL CELL_RGND SUP 0 smidgeram_bitcell",
             "VCELL CELL_RGND RGND 0",
             f"CRBL RBL 0 {ground:.4g}f",
             f"CRGND RBL RGND {coupling:.4g}f",
             f".ic v(xcell.q)={vdd} v(xcell.qb)=0 v(rbl)={vdd}",
             ".control", "save v(rbl) v(rgnd) i(vcell)", f"tran 0.05n {max(400e-9, edges['time'][-1]) * 1e9:.1f}n 0 0.5n",
             "write read_current.raw", ".endc", ".end"]
    plot = only_plot(simulate("read_current", lines), "Transient")
    time = vector(plot, "time")
    # A weak stack on a small RBL is coupled past the trip point before RGND is down, so the window ends
    # below it.
    down = [moment for moment, way in crossings(time, vector(plot, "v(rgnd)"), 0.1 * vdd) if way == -1]
    ends = [moment for moment, way in crossings(time, vector(plot, "v(rbl)"), parameters["TRIP_POINT_V"] - 0.1 * vdd)
            if way == -1]
    if len(down) != 1 or not ends or ends[0] <= down[0]:
        raise CharacterisationError("RBL does not fall past the trip point after RGND is down")
    inside = (time >= down[0]) & (time <= ends[0])
    if np.count_nonzero(inside) < 5:
        raise CharacterisationError("too few points between RGND down and the end of the window")
    current = vector(plot, "i(vcell)")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return {"READ_CURRENT_UA": float(mean) * 1e6}


def rbl_fall_ns(parameters, added_ff=0.0):
    """RBL's fall time over the whole supply at the net read current, the read buffer's input edge."""
    capacitance = parameters["RBL_CAPACITANCE_FF"] + added_ff
    return capacitance * parameters["SUPPLY_V"] / (parameters["READ_CURRENT_UA"] - parameters["KEEPER_CURRENT_UA"])


def io_block_pins(rd_nets):
    """Pins of smidgeram_io with the 16 RD inputs on the nets given, Q on Q0 to Q3, every other input idle
    and REN held high, so that the output latches stay transparent."""
    return (" ".join(["OFF"] * 12) + " Q0 Q1 Q2 Q3 OFF SUP " + " ".join(rd_nets)
            + " CE_L WE_L RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 SUP 0")


def array_read(vdd, parameters, edges, name, added_ff):
    """The extracted array reading row 1 at select 0 into the output path, with RWL and RGND replaying the
    periphery deck's edges and added_ff more on each read RBL. Returns, for the slowest bit, RBL at the trip
    point to RD at VDD/2 and RD's rise time, in ns.

    The read buffer switches in the slow tail of the discharge, well below its DC trip point, where the
    unselected cells' read stacks join RBL and RBL couples to RGND, so the array itself drives it.
    """
    trip = parameters["TRIP_POINT_V"]
    array, cell_saves, values = array_lines(vdd, "RGND", "RWL")
    io_pins = io_block_pins([f"RD{column}" for column in range(16)])
    lines = [f"* model characterisation: read of the extracted array into the output path, {added_ff:g} fF added",
             *includes(), f".include {ROOT / 'spice/smidgeram_io.spice'}",
             f"VSUP SUP 0 {vdd}", "VOFF OFF 0 0",
             f"VRWL RWL 0 {pwl(edges, 'rwl')}",
             f"VRGND RGND 0 {pwl(edges, 'rgnd')}",
             *array,
             f"XIO {io_pins} smidgeram_io",
             *[f"CRD{column} RD{column} 0 3f" for column in range(16)],  # the periphery's RD wire
             "CQ0 Q0 0 10f", "CQ1 Q1 0 10f", "CQ2 Q2 0 10f", "CQ3 Q3 0 10f"]
    if added_ff:
        lines += [f"CADD{column} RBL{column} 0 {added_ff:.4g}f" for column in READ_COLUMNS]
    # precharged, since with the precharge off the keeper also holds a discharged bit line
    lines += [f".ic v(rbl{column})={vdd:g}" for column in range(mp.COLUMNS)]
    stages = [f"v(rbl{column}) v(rd{column}) v(xio.mrg{bit}) v(q{bit})" for bit, column in enumerate(READ_COLUMNS)]
    # Every saved node has settled about 125 ns into the deck at slow_cold, the slowest corner, and the replayed
    # edges end by about 230 ns, so the run ends 150 ns after them, and at 400 ns at the earliest, as
    # read_current does.
    stop_ns = max(400.0, edges["time"][-1] * 1e9 + 150.0)
    lines += [".control", "save v(rgnd) v(rwl) " + " ".join(stages), cell_saves,
              f"tran 0.05n {stop_ns:.1f}n 0 0.5n", f"write {name}.raw", ".endc", ".end"]
    plot = only_plot(simulate(name, lines), "Transient")
    check_preload(plot, values, vdd)
    time = vector(plot, "time")
    delays, rises = [], []
    for bit, column in enumerate(READ_COLUMNS):
        falls = [moment for moment, way in crossings(time, vector(plot, f"v(rbl{column})"), trip) if way == -1]
        if len(falls) != 1:
            raise CharacterisationError(f"RBL{column} does not cross the trip point once")
        rd = vector(plot, f"v(rd{column})")
        marks = [(moment, way) for moment, way in crossings(time, rd, vdd / 2) if moment > falls[0]]
        if not marks or marks[-1][1] != 1:
            raise CharacterisationError(f"RD{column} does not end rising after RBL{column} crosses the trip point")
        q_marks = [way for moment, way in crossings(time, vector(plot, f"v(q{bit})"), vdd / 2) if moment > falls[0]]
        if not q_marks or q_marks[-1] != 1:
            raise CharacterisationError(f"Q{bit} does not end rising in the read")
        delays.append(marks[-1][0] - falls[0])
        rises.append(edge_time(time, rd, 0.1 * vdd, 0.9 * vdd))
    slowest = int(np.argmax(delays))
    return delays[slowest] * 1e9, rises[slowest] * 1e9


def read_buffer(vdd, parameters, edges):
    """Read buffer delay and RD rise time as straight lines in RBL's fall time, from two array reads whose
    RBL differ by its own capacitance."""
    added = parameters["RBL_CAPACITANCE_FF"]
    falls = [rbl_fall_ns(parameters), rbl_fall_ns(parameters, added)]
    reads = side_by_side((array_read, vdd, parameters, edges, "array_read", 0.0),
                         (array_read, vdd, parameters, edges, "array_read_slow", added))
    delay_slope = (reads[1][0] - reads[0][0]) / (falls[1] - falls[0])
    edge_slope = (reads[1][1] - reads[0][1]) / (falls[1] - falls[0])
    return {"READ_BUFFER_DELAY_NS": reads[0][0] - delay_slope * falls[0],
            "READ_BUFFER_SLOPE": delay_slope,
            "READ_BUFFER_EDGE_NS": reads[0][1] - edge_slope * falls[0],
            "READ_BUFFER_EDGE_SLOPE": edge_slope}, reads[0][1]


def output_stage_read(vdd, name, rise_ns, load_ff):
    """Merge and output latch of bit 0 with RD0 ramped from 0 to VDD in rise_ns and load_ff on Q0. Returns
    RD0 to the merge output and the merge output to Q0, each at VDD/2, in ns."""
    io_pins = io_block_pins(["RD0"] + ["OFF"] * 15)
    begin = 20.0
    lines = [f"* model characterisation: merge and output latch, RD rising in {rise_ns:.3g} ns, {load_ff:g} fF on Q",
             *includes(), f".include {ROOT / 'spice/smidgeram_io.spice'}",
             f"VSUP SUP 0 {vdd}", "VOFF OFF 0 0",
             f"VRD RD0 0 pwl(0 0 {begin:g}n 0 {begin + rise_ns:.4g}n {vdd})",
             f"XIO {io_pins} smidgeram_io",
             "CRD0 RD0 0 3f",
             f"CQ0 Q0 0 {load_ff:g}f", "CQ1 Q1 0 10f", "CQ2 Q2 0 10f", "CQ3 Q3 0 10f",
             ".control", "save v(rd0) v(xio.mrg0) v(q0)", f"tran 0.02n {begin + rise_ns + 300:.4g}n 0 0.2n",
             f"write {name}.raw", ".endc", ".end"]
    plot = only_plot(simulate(name, lines), "Transient")
    time = vector(plot, "time")
    marks = []
    for net in ("v(rd0)", "v(xio.mrg0)", "v(q0)"):
        found = crossings(time, vector(plot, net), vdd / 2)
        if not found or found[-1][1] != 1:
            raise CharacterisationError(f"{name}: {net} does not end rising")
        marks.append(found[-1][0])
    return (marks[1] - marks[0]) * 1e9, (marks[2] - marks[1]) * 1e9


def output_stages(vdd, rd_rise_ns):
    """Merge delay as a straight line in RD's rise time, and the output latch's delay as a straight line in
    the Q load, from RD ramps at the array read's rise time and twice it, and Q loads of 10 and 20 fF."""
    base, slow, loaded = side_by_side(
        (output_stage_read, vdd, "output_stage", rd_rise_ns, Q_LOAD_FF),
        (output_stage_read, vdd, "output_stage_slow", 2 * rd_rise_ns, Q_LOAD_FF),
        (output_stage_read, vdd, "output_stage_loaded", rd_rise_ns, 2 * Q_LOAD_FF))
    merge_slope = (slow[0] - base[0]) / rd_rise_ns
    resistance = (loaded[1] - base[1]) / Q_LOAD_FF
    return {"MERGE_DELAY_NS": base[0] - merge_slope * rd_rise_ns,
            "MERGE_SLOPE": merge_slope,
            "OUTPUT_DELAY_NS": base[1] - resistance * Q_LOAD_FF,
            "OUTPUT_RESISTANCE_MOHM": resistance}


# PARAMETER SET

UNITS = [
    ("SUPPLY_V", "characterisation supply"),
    ("TEMPERATURE_C", "characterisation temperature"),
    ("CLOCK_TO_RWL_NS", "CLK pin to RWL, periphery with the extracted RWL load"),
    ("READ_GROUND_LAG_NS", "RWL rising to RGND down to a tenth of VDDA"),
    ("RBL_CAPACITANCE_FF", "extracted array, over the swing to the trip point"),
    ("RBL_GROUND_COUPLING_FF", "extracted, RBL to its own RGND line"),
    ("READ_CURRENT_UA", "read stack in a read, RGND down to RBL past the trip point"),
    ("KEEPER_CURRENT_UA", "read column keeper, mean over the swing"),
    ("TRIP_POINT_V", "read buffer input at RD = VDD/2, DC"),
    ("READ_BUFFER_DELAY_NS", "RBL at the trip point to RD, at zero RBL fall time"),
    ("READ_BUFFER_SLOPE", "read buffer delay per ns of RBL fall time"),
    ("READ_BUFFER_EDGE_NS", "RD rise time, at zero RBL fall time"),
    ("READ_BUFFER_EDGE_SLOPE", "RD rise time per ns of RBL fall time"),
    ("MERGE_DELAY_NS", "RD to the merge output, at zero RD rise time"),
    ("MERGE_SLOPE", "merge delay per ns of RD rise time"),
    ("OUTPUT_DELAY_NS", "merge output through the output latch to Q, unloaded"),
    ("OUTPUT_RESISTANCE_MOHM", "output delay per fF on Q"),
    ("CELL_LEAKAGE_NA", "one cell holding, mean of both states"),
    ("COLUMN_LEAKAGE_NA", "one read column, precharge on"),
    ("DRIVER_LEAKAGE_NA", "VDDA output stages of the bit-line and RGND drivers"),
]


def characterise():
    """The parameter set at the run's corner. The caller writes the run folder's .spiceinit first."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = {"SUPPLY_V": vdd, "TEMPERATURE_C": float(os.environ["SIGNOFF_TEMP"])}
    parameters.update(read_column_dc(vdd))
    parameters.update(leakage(vdd))
    parameters.update(rbl_capacitance(vdd, parameters["TRIP_POINT_V"]))
    timing, edges = clock_to_rwl(vdd, parameters["RBL_CAPACITANCE_FF"] * 1e-15)
    parameters.update(timing)
    parameters.update(read_current(vdd, parameters, edges))
    buffer, rd_rise_ns = read_buffer(vdd, parameters, edges)
    parameters.update(buffer)
    parameters.update(output_stages(vdd, rd_rise_ns))
    return parameters


def write_parameters(parameters, path):
    corner = os.environ["SIGNOFF_CORNER"]
    lines = [f"// Generated by model/characterise.py from block simulations at the {corner} corner "
             "(make model writes the committed sets); do not edit."]
    for name, note in UNITS:
        lines.append(f"parameter real {name} = {parameters[name]:.6g};".ljust(48) + f"// {note}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# MODEL AND MACRO

def run_model(parameters_folder):
    build = folder() / "model.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(parameters_folder), "-o", str(build),
                       str(ROOT / "model/smidgeram.sv"), str(ROOT / "model/agreement_tb.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacterisationError("the model does not compile:\n" + result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, cwd=folder())
    (folder() / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacterisationError("the model bench failed, see model.log")
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"\s*(model_access_ns|model_clock_to_q_ns|model_standby_na)\s*=\s*([-+0-9.eE]+)\s*",
                             line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if set(figures) != {"model_access_ns", "model_clock_to_q_ns", "model_standby_na"}:
        raise CharacterisationError("the model bench did not print its access times and standby")
    return figures


def macro_deck(bench):
    """A committed macro deck with the configuration's netlists and the extracted array's node names."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include spice/")]
    body = [re.sub(r"xarray\.xr(\d+)c(\d+)\.(\w+)", r"xarray.xr\1c\2_\3", line) for line in body]
    return [lines[0], *includes(), f".include {ROOT / 'spice/smidgeram.spice'}",
            f".include {ROOT / 'spice/smidgeram_io.spice'}", *body]


def check_preload(plot, values, vdd):
    misses = preload_misses(plot["vectors"], values, vdd)
    if misses:
        raise CharacterisationError(f"preload did not take in {len(misses)} cells")


def macro_access(vdd):
    """RWL to Q and CLK to Q of the macro's read_access deck, in ns."""
    plot = only_plot(simulate("read_access", macro_deck("read_access")), "Transient")
    check_preload(plot, mp.read_background(), vdd)
    return read_access_ns(plot, vdd), read_access_ns(plot, vdd, start="v(clk)")


def macro_standby(vdd):
    """The array's standby as the standby deck itself prints it."""
    plot = only_plot(simulate("standby", macro_deck("standby")), "Transient")
    check_preload(plot, mp.preload([], 0), vdd)
    found = re.findall(r"^i_array_na = ([-+0-9.eE]+)\s*$", (folder() / "standby.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CharacterisationError("the standby deck did not print i_array_na once")
    return float(found[0])


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("parameters", "agreement"):
        raise SystemExit("usage: characterise.py parameters|agreement")
    # The macro's standby and read access decks need nothing from the characterisation, so in an agreement
    # run they go beside it from the start, one ngspice process each, and the run ends about when its
    # longest chain does (the read access deck, or the characterisation's own chain) instead of after all.
    with ThreadPoolExecutor(max_workers=2) as pool:
        try:
            write_spiceinit()
            if mode == "agreement":
                vdd = float(os.environ["SIGNOFF_VDD"])
                standby_job = pool.submit(macro_standby, vdd)
                access_job = pool.submit(macro_access, vdd)
            parameters = characterise()
            write_parameters(parameters, folder() / "params/smidgeram_parameters.svh")
            for name, _ in UNITS[2:]:
                print(f"{name.lower()} = {parameters[name]:.6g}")
            if mode == "agreement":
                model = run_model(folder() / "params")
                print(f"model_access_ns = {model['model_access_ns']:.3f}")
                print(f"model_clock_to_q_ns = {model['model_clock_to_q_ns']:.3f}")
                print(f"model_standby_na = {model['model_standby_na']:.3f}")
                standby = standby_job.result()
                print(f"macro_standby_na = {standby:.3f}")
                print(f"standby_error_pct = {abs(model['model_standby_na'] - standby) / standby * 100:.2f}")

                # A macro that reads no word gives no access time, and then no agreement figure, so the row
                # fails for want of it while the model's own rows are still judged.
                try:
                    access, clock_to_q = access_job.result()
                except ValueError as error:
                    print(f"the macro's read gave no access time: {error}", file=sys.stderr)
                    return 0
                print(f"macro_access_ns = {access:.3f}")
                print(f"macro_clock_to_q_ns = {clock_to_q:.3f}")
                print(f"access_error_pct = {abs(model['model_access_ns'] - access) / access * 100:.2f}")
        except (CharacterisationError, ValueError, KeyError) as error:
            print(f"characterisation failed: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
