"""Tester procedure tests"""

import pytest

import json

from rhovell.tester import (CYCLE_LIMIT, GUARD_BAND, SelfTest, ResultsError, die_covered_shift, guard_band_mv, main,
                            minimum_supply, must_pass_mv, program_code, read_die_shifts, read_guard_band, read_results,
                            read_shmoo, temperature_shift, worst_shift)

HEADER = "code,vdd_v,done_cycle,fail,fail_addr\n"


def sweep(code, minimum_mv, failure="fail"):
    """Runs from 1.2 V down to the minimum supply, then one failing step (a miss or a hang)."""
    runs = []
    vdd = 1200
    while minimum_mv is not None and vdd >= minimum_mv:
        runs.append(SelfTest(code, vdd, 163, 0, 0))
        vdd -= 10
    if failure == "hang":
        runs.append(SelfTest(code, vdd, None, 0, 0))
    else:
        runs.append(SelfTest(code, vdd, 163, 1, 5))
    return runs


def die(minimums, failure="fail"):
    runs = []
    for code, minimum_mv in enumerate(minimums):
        runs += sweep(code, minimum_mv, failure)
    return runs


def write_csv(path, runs):
    lines = [HEADER]
    for run in runs:
        done = "" if run.done_cycle is None else str(run.done_cycle)
        lines.append(f"{run.code},{run.vdd_mv / 1000:.2f},{done},{run.fail},{run.fail_addr}\n")
    path.write_text("".join(lines))
    return path


# the code rule

def test_design_review_case_programs_code_2():
    print("tester: 0.77 V at code 1 and 0.70 V at code 2, shift 20 mV")
    verdict = program_code(die([900, 770, 700, 680]), 0.020)
    assert verdict.minimum_mv == {0: 900, 1: 770, 2: 700, 3: 680}
    assert verdict.guard_mv == {code: 30 for code in range(4)}
    assert verdict.code == 2


def test_unequal_minimum_supplies_in_both_orders():
    print("tester: codes 1 and 2 swapped")
    assert program_code(die([900, 700, 770, 680]), 0.020).code == 1
    assert program_code(die([900, 770, 700, 680]), 0.020).code == 2


def test_smallest_passing_code_wins_over_lowest_supply():
    assert program_code(die([720, 650, 600, 600]), 0.020).code == 0
    assert program_code(die([600, 720, 650, 600]), 0.020).code == 0


def test_pass_at_the_guard_band_edge_and_one_step_above():
    print("tester: minimum supply at 0.72 V and 0.73 V against 0.75 V - 30 mV")
    assert program_code(die([720, 1200, 1200, 1200]), 0.020).code == 0
    assert program_code(die([730, 1200, 1200, 1200]), 0.020).code is None


def test_test_supply_never_above_use():
    print("tester: a die at exactly 0.75 V needs a guard band below it")
    assert program_code(die([750, 750, 750, 750]), 0.0).code is None
    assert program_code(die([740, 750, 750, 750]), 0.0).code == 0


def test_die_failing_every_code_is_rejected():
    verdict = program_code(die([900, 850, 800, 780]), 0.020)
    assert verdict.code is None
    assert not verdict.accepted


def test_die_failing_at_the_top_has_no_minimum_supply():
    verdict = program_code(die([None, None, None, None]), 0.0)
    assert verdict.minimum_mv == {code: None for code in range(4)}
    assert verdict.code is None


def test_hung_self_test_is_a_fail():
    print("tester: DONE never rises below the minimum supply")
    runs = die([900, 770, 700, 680], failure="hang")
    assert runs[-1].done_cycle is None and not runs[-1].passed
    assert minimum_supply(runs, 2) == 700
    assert program_code(runs, 0.020).code == 2


def test_hang_on_every_step_rejects_the_die():
    runs = [SelfTest(code, 1200, None, 0, 0) for code in range(4)]
    assert program_code(runs, 0.020).code is None


def test_late_done_is_a_fail():
    assert SelfTest(0, 1200, CYCLE_LIMIT, 0, 0).passed
    assert not SelfTest(0, 1200, CYCLE_LIMIT + 1, 0, 0).passed
    assert not SelfTest(0, 1200, CYCLE_LIMIT, 1, 3).passed


def test_steps_below_the_first_fail_are_ignored():
    runs = sweep(0, 800) + [SelfTest(0, 780, 163, 0, 0), SelfTest(0, 770, 163, 0, 0)]
    runs += sweep(1, 700) + sweep(2, 700) + sweep(3, 700)
    assert minimum_supply(runs, 0) == 800


# the guard band

def test_guard_band_is_the_shift_on_the_grid_plus_one_step():
    assert guard_band_mv(0.0) == {code: 10 for code in range(4)}
    assert guard_band_mv(0.020)[0] == 30
    assert guard_band_mv(0.023)[0] == 40
    assert guard_band_mv({0: 0.04, 1: 0.01, 2: None, 3: 0.0}) == {0: 50, 1: 20, 2: None, 3: 10}


def test_guard_band_grows_with_the_shift():
    runs = die([700, 1200, 1200, 1200])
    assert program_code(runs, 0.040).code == 0
    assert program_code(runs, 0.041).code is None


def test_shift_is_the_worst_temperature_in_both_orders():
    print("tester: the cold and the hot corner each the worst")
    cold_worst = {-40: {0: 0.74, 1: 0.70}, 27: {0: 0.70, 1: 0.68}, 125: {0: 0.71, 1: 0.69}}
    hot_worst = {-40: {0: 0.71, 1: 0.69}, 27: {0: 0.70, 1: 0.68}, 125: {0: 0.74, 1: 0.70}}
    for shmoo in (cold_worst, hot_worst):
        shift = temperature_shift(shmoo, 27)
        assert shift[0] == pytest.approx(0.04)
        assert shift[1] == pytest.approx(0.02)
        assert shift[2] is None


def test_shift_from_a_hotter_test_is_never_negative():
    shift = temperature_shift({-40: {0: 0.70}, 27: {0: 0.69}, 125: {0: 0.72}}, 125)
    assert shift[0] == 0.0


def test_code_without_a_model_minimum_is_never_programmed():
    shift = temperature_shift({-40: {0: None, 1: 0.70}, 27: {0: 0.69, 1: 0.68}, 125: {0: 0.70, 1: 0.69}}, 27)
    assert shift[0] is None
    verdict = program_code(die([650, 700, 1200, 1200]), shift)
    assert verdict.code == 1


def test_shmoo_without_the_range_ends_fails():
    with pytest.raises(ResultsError):
        temperature_shift({27: {0: 0.7}, 125: {0: 0.7}}, 27)
    with pytest.raises(ResultsError):
        temperature_shift({-40: {0: 0.7}, 125: {0: 0.7}}, 27)


def test_garbled_shift_fails():
    for bad in (-0.01, float("nan"), "0.02", True):
        with pytest.raises(ResultsError):
            guard_band_mv(bad)


# missing and garbled results

def test_missing_code_fails():
    runs = sweep(0, 800) + sweep(1, 700) + sweep(3, 700)
    with pytest.raises(ResultsError, match="code 2"):
        program_code(runs, 0.02)


def test_gap_or_repeat_in_the_sweep_fails():
    runs = die([800, 700, 700, 700])
    gap = [run for run in runs if not (run.code == 1 and run.vdd_mv == 1000)]
    with pytest.raises(ResultsError, match="skipped"):
        program_code(gap, 0.02)
    with pytest.raises(ResultsError, match="repeated"):
        program_code(runs + [SelfTest(1, 1000, 163, 0, 0)], 0.02)


def test_sweep_not_starting_at_1v2_fails():
    runs = [run for run in die([800, 700, 700, 700]) if not (run.code == 3 and run.vdd_mv == 1200)]
    with pytest.raises(ResultsError, match="1.20 V skipped"):
        program_code(runs, 0.02)


def test_empty_results_fail():
    with pytest.raises(ResultsError):
        program_code([], 0.02)


def test_csv_round_trip(tmp_path):
    path = write_csv(tmp_path / "die.csv", die([900, 770, 700, 680], failure="hang"))
    runs = read_results(path)
    assert program_code(runs, 0.020).code == 2
    assert runs[-1].done_cycle is None


@pytest.mark.parametrize("row", [
    "2,0.7x,163,0,0",
    "4,1.20,163,0,0",
    "1,1.205,163,0,0",
    "1,1.20,163,2,0",
    "1,1.20,abc,0,0",
    "1,1.20,163,0,16",
    "1,1.20,163,0",
    "1,1.20,163,0,0,7",
    "1,-1.20,163,0,0",
])
def test_garbled_row_fails(tmp_path, row):
    good = write_csv(tmp_path / "good.csv", die([900, 770, 700, 680])).read_text()
    path = tmp_path / "bad.csv"
    path.write_text(good + row + "\n")
    with pytest.raises(ResultsError):
        read_results(path)


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(ResultsError):
        read_results(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ResultsError):
        read_results(empty)
    no_fail = tmp_path / "no_fail.csv"
    no_fail.write_text("code,vdd_v,done_cycle,fail_addr\n0,1.20,163,0\n")
    with pytest.raises(ResultsError, match="fail"):
        read_results(no_fail)


def test_command_exit_codes(tmp_path, capsys):
    print("tester: command on a good, a rejected and a garbled die")
    good = write_csv(tmp_path / "good.csv", die([900, 770, 700, 680]))
    assert main([str(good), "--shift", "0.02"]) == 0
    assert "PROGRAM: code 2" in capsys.readouterr().out

    rejected = write_csv(tmp_path / "rejected.csv", die([900, 850, 800, 780]))
    assert main([str(rejected), "--shift", "0.02"]) == 1
    assert "REJECT" in capsys.readouterr().out

    garbled = tmp_path / "garbled.csv"
    garbled.write_text(HEADER + "0,1.2,163,0\n")
    assert main([str(garbled), "--shift", "0.02"]) == 2
    assert "REJECT" in capsys.readouterr().out


# the model shmoo's JSON

def corner_table(cold, typical, hot):
    return {"-40": {str(code): cold for code in range(4)}, "27": {str(code): typical for code in range(4)},
            "125": {str(code): hot for code in range(4)}}


def write_shmoo(path, corners, die_shift=None):
    """A model shmoo's JSON; with die_shift (V), a weak die of that shift at every pass line of every corner."""
    data = {"corners": {name: {"shmoo_by_temperature": table} for name, table in corners.items()}}
    if die_shift is not None:
        for corner in data["corners"].values():
            corner["die_shift"] = {"test_temperature": 27, "shift_v": {
                str(code): {str(line): die_shift for line in range(660, 750, 10)} for code in range(4)}}
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_worst_shift_over_the_corners_in_both_orders(tmp_path, order):
    tables = {"ss": corner_table(0.71, 0.68, 0.67), "ff": corner_table(0.66, 0.66, 0.66)}
    path = write_shmoo(tmp_path / "shmoo.json", {name: tables[name] for name in order})
    shift = worst_shift(read_shmoo(path), 27)
    assert shift == {code: pytest.approx(0.03) for code in range(4)}
    assert guard_band_mv(shift) == {code: 40 for code in range(4)}


def test_corner_without_a_minimum_leaves_the_code_unprogrammed(tmp_path):
    table = corner_table(0.71, 0.68, 0.67)
    table["125"]["3"] = None
    path = write_shmoo(tmp_path / "shmoo.json", {"ss": table, "ff": corner_table(0.66, 0.66, 0.66)})
    assert worst_shift(read_shmoo(path), 27)[3] is None


@pytest.mark.parametrize("text", ["{", '{"corners": {"ss": {}}}', '{"corners": {"ss": {"shmoo_by_temperature": '
                                  '{"27": {"0": "x", "1": 0.7, "2": 0.7, "3": 0.7}}}}}', '{"corners": {}}'])
def test_garbled_or_empty_shmoo_fails(tmp_path, text):
    path = tmp_path / "shmoo.json"
    path.write_text(text)
    with pytest.raises(ResultsError):
        worst_shift(read_shmoo(path), 27)
    with pytest.raises(ResultsError):
        read_shmoo(tmp_path / "missing.json")


def test_command_takes_the_shift_from_the_shmoo(tmp_path, capsys):
    path = write_shmoo(tmp_path / "shmoo.json", {"ss": corner_table(0.71, 0.68, 0.67)}, die_shift=0.0)
    good = write_csv(tmp_path / "good.csv", die([900, 770, 700, 680]))
    assert main([str(good), "--shmoo", str(path)]) == 0
    assert "must pass at 0.71 V" in capsys.readouterr().out


def test_command_takes_the_weak_die_from_the_shmoo(tmp_path, capsys):
    print("tester: a weak die 50 mV short at every line, against a 30 mV programmed shift")
    path = write_shmoo(tmp_path / "shmoo.json", {"ss": corner_table(0.71, 0.68, 0.67)}, die_shift=0.05)
    good = write_csv(tmp_path / "good.csv", die([900, 770, 690, 680]))
    assert main([str(good), "--shmoo", str(path)]) == 0
    out = capsys.readouterr().out
    assert "must pass at 0.69 V" in out and "PROGRAM: code 2" in out


def test_command_refuses_a_shmoo_without_the_weak_die(tmp_path, capsys):
    path = write_shmoo(tmp_path / "shmoo.json", {"ss": corner_table(0.71, 0.68, 0.67)})
    good = write_csv(tmp_path / "good.csv", die([900, 770, 700, 680]))
    assert main([str(good), "--shmoo", str(path)]) == 2
    assert "REJECT: no code" in capsys.readouterr().out


# the guard band file that ships

def test_pass_line_is_the_target_less_each_codes_guard_band():
    print("tester: pass lines of a 60 mV shift at code 0 and 10 mV at codes 1 and 2")
    assert must_pass_mv({0: 0.06, 1: 0.01, 2: 0.01, 3: None}) == {0: 680, 1: 730, 2: 730, 3: None}
    assert must_pass_mv(0.02) == {code: 720 for code in range(4)}


def test_guard_band_file_reads_each_codes_shift(tmp_path):
    path = tmp_path / "guard.json"
    path.write_text(json.dumps({"shift_v": {"0": 0.06, "1": 0.01, "2": None, "3": 0.03}}))
    assert read_guard_band(path) == {0: 0.06, 1: 0.01, 2: None, 3: 0.03}


def test_shipped_guard_band_file_reads():
    print(f"tester: reading {GUARD_BAND.name}")
    shift = read_guard_band()
    assert set(shift) == set(range(4)) and shift[0] is not None


@pytest.mark.parametrize("text", ["{", '{"shift_v": {"0": 0.06, "1": 0.01, "2": 0.01}}',
                                  '{"shift_v": {"0": "x", "1": 0.01, "2": 0.01, "3": 0.01}}',
                                  '{"shift_v": {"0": -0.01, "1": 0.01, "2": 0.01, "3": 0.01}}', '{"shift": {}}'])
def test_garbled_guard_band_file_fails(tmp_path, text):
    path = tmp_path / "guard.json"
    path.write_text(text)
    with pytest.raises(ResultsError):
        read_guard_band(path)
    with pytest.raises(ResultsError):
        read_guard_band(tmp_path / "missing.json")


def test_command_takes_the_guard_band_file(tmp_path, capsys):
    path = tmp_path / "guard.json"
    path.write_text(json.dumps({"shift_v": {"0": 0.06, "1": 0.06, "2": 0.01, "3": 0.01}}))
    good = write_csv(tmp_path / "good.csv", die([900, 700, 720, 680]))
    assert main([str(good), "--guard", str(path)]) == 0
    out = capsys.readouterr().out
    assert "code 1: minimum supply 0.70 V, must pass at 0.68 V" in out and "PROGRAM: code 2" in out


# the weak die at the pass line

LINES = range(660, 750, 10)


def dies(shift_at, codes=range(4)):
    """One corner's die shifts, shift_at(line in mV) at every pass line of the given codes, 0 at the others."""
    return {code: {line: shift_at(line) if code in codes else 0.0 for line in LINES} for code in range(4)}


def test_band_that_covers_the_die_keeps_the_programmed_shift():
    print("tester: a die whose shift is under the programmed minimum's")
    shift = {0: 0.06, 1: 0.01, 2: 0.01, 3: 0.013}
    assert die_covered_shift(shift, {"ss": dies(lambda line: 0.0)}) == shift


def test_band_steps_up_to_cover_the_die_at_its_own_line():
    print("tester: a die 60 mV short at every line needs a 70 mV band")
    shift = die_covered_shift({0: 0.06, 1: 0.01, 2: 0.01, 3: 0.01}, {"ss": dies(lambda line: 0.06, codes=[1, 3])})
    assert shift == {0: 0.06, 1: pytest.approx(0.06), 2: 0.01, 3: pytest.approx(0.06)}
    assert guard_band_mv(shift) == {0: 70, 1: 70, 2: 20, 3: 70}


def test_first_band_that_covers_its_own_line_wins():
    print("tester: 60 mV at 0.73 V but 20 mV at 0.72 V gives a 30 mV band, not 70 mV")
    shift = die_covered_shift({code: 0.01 for code in range(4)}, {"ss": dies(lambda line: 0.06 if line == 730 else 0.02)})
    assert guard_band_mv(shift) == {code: 30 for code in range(4)}


@pytest.mark.parametrize("order", [("ss", "sf"), ("sf", "ss")])
def test_worst_corner_sets_the_band_in_both_orders(order):
    tables = {"ss": dies(lambda line: 0.04), "sf": dies(lambda line: 0.02)}
    shift = die_covered_shift({code: 0.01 for code in range(4)}, {name: tables[name] for name in order})
    assert guard_band_mv(shift) == {code: 50 for code in range(4)}


def test_die_that_no_line_covers_is_never_programmed():
    print("tester: a die that never writes cold, or needs more than the lowest line allows")
    never = die_covered_shift({code: 0.01 for code in range(4)}, {"ss": dies(lambda line: None, codes=[2])})
    assert never[2] is None and never[1] == 0.01
    deep = die_covered_shift({code: 0.01 for code in range(4)}, {"ss": dies(lambda line: 0.09, codes=[3])})
    assert deep[3] is None
    assert die_covered_shift({0: None, 1: 0.0, 2: 0.0, 3: 0.0}, {"ss": dies(lambda line: 0.0)})[0] is None


def write_dies(path, table, test_temperature=27.0):
    path.write_text(json.dumps({"corners": {"ss": {"die_shift": {
        "test_temperature": test_temperature,
        "shift_v": {str(code): {str(line): value for line, value in lines.items()} for code, lines in table.items()}}}}}))
    return path


def test_die_shifts_read_from_the_shmoo(tmp_path):
    table = dies(lambda line: None if line == 660 else (750 - line) / 1000)
    assert read_die_shifts(write_dies(tmp_path / "shmoo.json", table), 27) == {"ss": table}


def test_die_shifts_for_another_test_temperature_fail(tmp_path):
    with pytest.raises(ResultsError, match="for a test at 25"):
        read_die_shifts(write_dies(tmp_path / "shmoo.json", dies(lambda line: 0.0), 25.0), 27)


@pytest.mark.parametrize("text", ["{", '{"corners": {}}', '{"corners": {"ss": {}}}',
                                  '{"corners": {"ss": {"die_shift": {"test_temperature": 27, "shift_v": '
                                  '{"0": {"730": "x"}, "1": {}, "2": {}, "3": {}}}}}}'])
def test_garbled_die_shifts_fail(tmp_path, text):
    path = tmp_path / "shmoo.json"
    path.write_text(text)
    with pytest.raises(ResultsError):
        read_die_shifts(path, 27)
    with pytest.raises(ResultsError):
        read_die_shifts(tmp_path / "missing.json", 27)
