"""Half-select post-script tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rhovell.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("half_select_post", ROOT / "benches" / "half_select_post.py")
half_select_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(half_select_post)

SUPPLY = 0.75
PERIOD = 50e-9
RISES = [5e-9 + PERIOD * k for k in range(3)]
END = RISES[-1] + 50e-9

# headers off 1 ns after each write's clock rise, back on 12 ns later
HEADER_DELAY = 1e-9
HEADER_WIDTH = 12e-9

# drooped VDDC in a write window and its linear return after HDR falls
DROOP = {"one": 0.50, "zero": 0.48}
RESTORE = {"one": 2e-9, "zero": 3e-9}


def pulse_train(time, starts, width):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = SUPPLY
    return signal


def cell(data, column, row, q, qb):
    data[f"v(x{column}{row}.q)"] = q
    data[f"v(x{column}{row}.qb)"] = qb


def synthetic_run(dips=(), flips=(), reads=None, row0=None, widths=None, restore=None, rbl=None):
    """Waveforms of a clean run on both columns, with cells dipped or flipped on request.

    dips holds (column, row, time, held differential), which lowers that
    cell's held differential for 1 ns. flips holds (column, row, time), which
    swaps the cell's state from that time on. reads and row0 give each
    column's read output and row 0's stored values after each cycle, widths
    each write's header-off time, restore each column's VDDC return time and
    rbl each column's lowest RBL in the read.
    """
    reads = {"one": 0, "zero": 0, **(reads or {})}
    row0 = {"one": (1, 0, 0), "zero": (1, 0, 0), **(row0 or {})}
    restore = {**RESTORE, **(restore or {})}
    rbl = {"one": SUPPLY, "zero": SUPPLY, **(rbl or {})}

    time = np.linspace(0.0, END, 25001)
    clock = pulse_train(time, RISES, 25e-9)
    writes = [rise for rise, (operation, _) in zip(RISES, half_select_post.SEQUENCE) if operation == "write"]
    header = np.zeros_like(time)
    for number, rise in enumerate(writes):
        width = widths[number] if widths else HEADER_WIDTH
        header[(time >= rise + HEADER_DELAY) & (time < rise + HEADER_DELAY + width)] = SUPPLY
    data = {"time": time, "v(clk)": clock, "v(hdr)": header}

    for column, background in half_select_post.BACKGROUNDS.items():
        # VDDC droops while the headers are off, then ramps back
        vddc = np.full_like(time, SUPPLY)
        ends = time[np.flatnonzero((header[:-1] > 0) & (header[1:] == 0)) + 1]
        vddc[header > 0] = DROOP[column]
        for end in ends:
            ramp = (time >= end) & (time < end + restore[column])
            vddc[ramp] = DROOP[column] + (SUPPLY - DROOP[column]) * (time[ramp] - end) / restore[column]
        data[f"v(vddc_{column})"] = vddc

        # RBL dips in the read's high phase
        line = np.full_like(time, SUPPLY)
        line[(time >= RISES[2] + 10e-9) & (time < RISES[2] + 11e-9)] = rbl[column]
        data[f"v(rbl_{column})"] = line

        # row 0 follows the written data from the middle of each high phase
        stored = np.zeros_like(time)
        for rise, value in zip(RISES, row0[column]):
            stored[time >= rise + 10e-9] = value
        cell(data, column, 0, SUPPLY * stored, SUPPLY * (1 - stored))

        # rows 1 to 15 hold the background
        for row in range(1, 16):
            high = np.full_like(time, SUPPLY)
            low = np.zeros_like(time)
            for dip_column, dip_row, at, held in dips:
                if (dip_column, dip_row) == (column, row):
                    inside = (time >= at) & (time < at + 1e-9)
                    high[inside] = SUPPLY / 2 + held / 2
                    low[inside] = SUPPLY / 2 - held / 2
            for flip_column, flip_row, at in flips:
                if (flip_column, flip_row) == (column, row):
                    high[time >= at], low[time >= at] = 0.0, SUPPLY
            if background:
                cell(data, column, row, high, low)
            else:
                cell(data, column, row, low, high)

        # output follows the read from its access time
        output = np.zeros_like(time)
        output[time >= RISES[2] + 5e-9] = SUPPLY * reads[column]
        data[f"v(q_{column})"] = output
    return data


def measure(data):
    return half_select_post.measure(data, SUPPLY)


def restored_after(column, ramp):
    """Time from HDR's fall to VDDC within 5 % of the supply on a linear ramp."""
    return ramp * (0.95 * SUPPLY - DROOP[column]) / (SUPPLY - DROOP[column])


def test_clean_run():
    print("checking a clean run on both columns")
    result = measure(synthetic_run())
    assert (result.flips, result.read_errors, result.write_errors) == (0, 0, 0)
    assert result.min_held == pytest.approx(SUPPLY)
    assert result.window_slack == pytest.approx(25e-9 - HEADER_DELAY - HEADER_WIDTH, abs=0.01e-9)
    assert result.header_return == pytest.approx(HEADER_DELAY + HEADER_WIDTH, abs=0.01e-9)
    for column in ("one", "zero"):
        assert result.columns[column].vddc_low == pytest.approx(DROOP[column])
        assert result.columns[column].restore == pytest.approx(restored_after(column, RESTORE[column]), abs=0.02e-9)
        assert result.columns[column].rbl_low == pytest.approx(SUPPLY)


def test_both_columns_are_measured():
    print("checking that the post knows both column patterns")
    assert half_select_post.BACKGROUNDS == {"one": 1, "zero": 0}
    names = half_select_post.columns()
    assert "v(xzero15.qb)" in names and "v(xone15.qb)" in names
    assert len(names) == 3 + 2 * 3 + 2 * 16 * 2


@pytest.mark.parametrize("column, other", [("one", "zero"), ("zero", "one")])
def test_dip_in_one_column(column, other):
    print(f"checking a held differential of 0.3 V in column {column} alone")
    result = measure(synthetic_run(dips=[(column, 7, RISES[1] + 5e-9, 0.3)]))
    assert result.columns[column].min_held == pytest.approx(0.3, abs=1e-3)
    assert result.columns[other].min_held == pytest.approx(SUPPLY)
    assert result.min_held == pytest.approx(0.3, abs=1e-3)
    assert result.flips == 0


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_lowest_held_of_the_two_columns_in_either_order(first, second):
    print(f"checking the worst held differential of {first} and {second} V")
    result = measure(synthetic_run(dips=[("one", 3, RISES[0] + 5e-9, first),
                                         ("zero", 11, RISES[1] + 5e-9, second)]))
    assert result.columns["one"].min_held == pytest.approx(first, abs=1e-3)
    assert result.columns["zero"].min_held == pytest.approx(second, abs=1e-3)
    assert result.min_held == pytest.approx(0.2, abs=1e-3)


def test_lowest_of_two_dips_in_one_column_in_either_order():
    print("checking the worst of two dips in one column both ways round")
    for first, second in ((0.2, 0.4), (0.4, 0.2)):
        data = synthetic_run(dips=[("zero", 3, RISES[0] + 5e-9, first), ("zero", 11, RISES[1] + 5e-9, second)])
        assert measure(data).columns["zero"].min_held == pytest.approx(0.2, abs=1e-3)


def test_ignores_a_dip_outside_the_windows():
    print("checking a dip in the read cycle")
    result = measure(synthetic_run(dips=[("zero", 7, RISES[2] + 10e-9, 0.1)]))
    assert result.min_held == pytest.approx(SUPPLY)


@pytest.mark.parametrize("column, other", [("one", "zero"), ("zero", "one")])
def test_flip_in_one_column(column, other):
    print(f"checking a flip in column {column}")
    result = measure(synthetic_run(flips=[(column, 4, RISES[1] + 6e-9)]))
    assert result.columns[column].flips == 1
    assert result.columns[other].flips == 0
    assert result.flips == 1
    assert result.min_held == pytest.approx(-SUPPLY)


def test_flips_add_over_both_columns():
    print("checking flips in both columns")
    flips = [("one", 4, RISES[1] + 6e-9), ("zero", 9, RISES[0] + 6e-9), ("zero", 15, RISES[2] + 30e-9)]
    result = measure(synthetic_run(flips=flips))
    assert (result.columns["one"].flips, result.columns["zero"].flips, result.flips) == (1, 2, 3)


def test_flip_in_the_read_cycle():
    print("checking a flip after the last write")
    assert measure(synthetic_run(flips=[("zero", 15, RISES[2] + 30e-9)])).flips == 1


@pytest.mark.parametrize("column, other", [("one", "zero"), ("zero", "one")])
def test_wrong_read_in_one_column(column, other):
    print(f"checking a wrong read of row 0 in column {column}")
    result = measure(synthetic_run(reads={column: 1}))
    assert (result.columns[column].read_errors, result.columns[other].read_errors) == (1, 0)
    assert result.read_errors == 1


def test_undecided_read_counts_as_error():
    print("checking an output stuck mid-supply")
    data = synthetic_run()
    data["v(q_zero)"] = np.full_like(data["time"], SUPPLY / 2)
    assert measure(data).read_errors == 1


@pytest.mark.parametrize("column, other", [("one", "zero"), ("zero", "one")])
def test_failed_write_in_one_column(column, other):
    print(f"checking a write that did not take in column {column}")
    result = measure(synthetic_run(row0={column: (1, 1, 1)}))
    assert (result.columns[column].write_errors, result.columns[other].write_errors) == (1, 0)
    assert (result.write_errors, result.read_errors) == (1, 0)


@pytest.mark.parametrize("low_one, low_zero", [(0.35, 0.55), (0.55, 0.35)])
def test_lowest_rbl_of_the_two_columns_in_either_order(low_one, low_zero):
    print(f"checking the lower RBL of {low_one} and {low_zero} V")
    result = measure(synthetic_run(rbl={"one": low_one, "zero": low_zero}))
    assert result.columns["one"].rbl_low == pytest.approx(low_one)
    assert result.columns["zero"].rbl_low == pytest.approx(low_zero)
    assert result.rbl_low == pytest.approx(0.35)


@pytest.mark.parametrize("slow_one, slow_zero", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_slowest_restore_of_the_two_columns_in_either_order(slow_one, slow_zero):
    print(f"checking the slower VDDC return of {slow_one * 1e9:g} and {slow_zero * 1e9:g} ns")
    result = measure(synthetic_run(restore={"one": slow_one, "zero": slow_zero}))
    one = restored_after("one", slow_one)
    zero = restored_after("zero", slow_zero)
    assert result.columns["one"].restore == pytest.approx(one, abs=0.02e-9)
    assert result.columns["zero"].restore == pytest.approx(zero, abs=0.02e-9)
    assert result.restore == pytest.approx(max(one, zero), abs=0.02e-9)


def test_slack_of_the_slowest_write_in_either_order():
    print("checking the write window slack of the slowest write both ways round")
    for widths in ((12e-9, 20e-9), (20e-9, 12e-9)):
        result = measure(synthetic_run(widths=widths))
        assert result.window_slack == pytest.approx(4e-9, abs=0.01e-9)
        assert result.header_return == pytest.approx(21e-9, abs=0.01e-9)


def test_slack_goes_negative_past_the_clock_fall():
    print("checking headers that come back after CLK fall")
    result = measure(synthetic_run(widths=(12e-9, 30e-9)))
    assert result.window_slack == pytest.approx(-6e-9, abs=0.01e-9)


def test_report_prints_the_worst_and_each_column():
    print("checking the figure lines")
    result = measure(synthetic_run(dips=[("one", 3, RISES[0] + 5e-9, 0.4), ("zero", 5, RISES[1] + 5e-9, 0.2)],
                                   flips=[("zero", 9, RISES[1] + 6e-9)]))
    figures = dict(line.split(" = ") for line in half_select_post.report(result))
    assert figures["flips"] == "1"
    assert figures["flips_one"] == "0" and figures["flips_zero"] == "1"
    assert float(figures["min_held_one_mv"]) == pytest.approx(400, abs=1)
    assert float(figures["min_held_mv"]) == pytest.approx(-750, abs=1)
    assert float(figures["vddc_low_zero_mv"]) == pytest.approx(480)
    assert float(figures["write_window_slack_ns"]) == pytest.approx(12, abs=0.01)


@pytest.mark.parametrize("name", ["v(xzero7.qb)", "v(xone0.q)", "v(vddc_zero)", "v(q_one)", "v(rbl_zero)"])
def test_rejects_a_missing_column(name):
    print(f"checking a run without {name}")
    data = synthetic_run()
    del data[name]
    with pytest.raises(MeasurementError, match="no column"):
        measure(data)


def test_rejects_a_garbled_column():
    print("checking a column with nan in it")
    data = synthetic_run()
    data["v(xzero3.q)"] = data["v(xzero3.q)"].copy()
    data["v(xzero3.q)"][100] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        measure(data)


def test_rejects_a_short_column():
    print("checking a column shorter than time")
    data = synthetic_run()
    data["v(vddc_one)"] = data["v(vddc_one)"][:-5]
    with pytest.raises(MeasurementError, match="points"):
        measure(data)


@pytest.mark.parametrize("column", ["one", "zero"])
def test_rejects_a_column_on_the_wrong_background(column):
    print(f"checking column {column} started on the other pattern")
    data = synthetic_run()
    for row in range(1, 16):
        q, qb = data[f"v(x{column}{row}.q)"], data[f"v(x{column}{row}.qb)"]
        data[f"v(x{column}{row}.q)"], data[f"v(x{column}{row}.qb)"] = qb, q
    with pytest.raises(MeasurementError, match="do not start"):
        measure(data)


def test_rejects_a_balanced_start():
    print("checking a cell that starts metastable")
    data = synthetic_run()
    for node, level in (("q", 0.35), ("qb", 0.4)):
        data[f"v(xzero9.{node})"] = data[f"v(xzero9.{node})"].copy()
        data[f"v(xzero9.{node})"][0] = level
    with pytest.raises(MeasurementError, match="full differential"):
        measure(data)


def test_rejects_a_column_supply_that_never_returns():
    print("checking a VDDC that stays drooped")
    data = synthetic_run()
    data["v(vddc_zero)"] = np.where(data["time"] > RISES[0] + 2e-9, 0.5, data["v(vddc_zero)"])
    with pytest.raises(MeasurementError, match="never came back"):
        measure(data)


def test_rejects_a_missing_clock_cycle():
    print("checking a run with a cycle missing")
    data = synthetic_run()
    data["v(clk)"][data["time"] < RISES[1] - 10e-9] = 0.0
    with pytest.raises(MeasurementError, match="clock rises"):
        measure(data)


def test_rejects_a_run_without_writes():
    print("checking a run where the headers never turned off")
    data = synthetic_run()
    data["v(hdr)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError, match="no write window"):
        measure(data)


def test_rejects_headers_that_never_return():
    print("checking a write whose headers stay off")
    data = synthetic_run()
    data["v(hdr)"] = np.where(data["time"] > RISES[1] + 2e-9, SUPPLY, data["v(hdr)"])
    with pytest.raises(MeasurementError, match="never came back"):
        measure(data)


def test_rejects_a_truncated_run():
    print("checking a run that stops early")
    data = synthetic_run()
    keep = data["time"] < RISES[2] + 20e-9
    with pytest.raises(MeasurementError, match="too soon"):
        measure({name: values[keep] for name, values in data.items()})


def test_rising_edges_interpolates():
    print("checking edge times")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert half_select_post.rising_edges(time, signal, 0.5) == pytest.approx([0.5, 3.0])


def test_reads_its_wrdata_file(tmp_path):
    print("checking the file reader on a garbled file")
    path = tmp_path / "half_select.txt"
    path.write_text(" ".join(half_select_post.columns()) + "\n1 2 3\n")
    with pytest.raises(MeasurementError):
        half_select_post.read_wrdata(path, half_select_post.columns())


def test_rejects_a_one_column_run():
    print("checking a wrdata file of a one-column deck")
    with pytest.raises(MeasurementError, match="no column 'v\\(vddc_one\\)'"):
        half_select_post.read_wrdata(CASES / "half_select_one_column.txt", half_select_post.columns())
