# Self-test critical path generator tests

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_bist_paths  # noqa: E402

PathError = gen_bist_paths.PathError

READ_PATH = """\
Startpoint: Q[0] (input port clocked by CLK)
Endpoint: captured_q[0]$_DFFE_NN0P_
          (rising edge-triggered flip-flop clocked by CLK')
Path Group: CLK
Path Type: max
Corner: slow

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000   clock CLK (rise edge)
                       0.0000    0.0000   clock network delay (propagated)
                      20.0000   20.0000 v input external delay
   0.0047    0.0325    0.0108   20.0108 v Q[0] (in)
             0.0325    0.0000   20.0108 v input23/A (sg13g2_buf_1)
   0.0037    0.0349    0.1005   20.1114 v input23/X (sg13g2_buf_1)
             0.0349    0.0003   20.1116 v _341_/A1 (sg13g2_mux2_1)
   0.0044    0.0615    0.1838   20.2954 v _341_/X (sg13g2_mux2_1)
             0.0615    0.0002   20.2956 v captured_q[0]$_DFFE_NN0P_/D (sg13g2_dfrbpq_1)
                                20.2956   data arrival time

                      25.0000   25.0000   clock CLK' (rise edge)
                       0.0000   25.0000   clock source latency
   0.0153    0.0000    0.0000   25.0000 v CLK (in)
             0.0018    0.0009   25.0009 v clkbuf_0_CLK/A (sg13g2_buf_4)
   0.0500    0.0832    0.1296   25.1304 v clkbuf_0_CLK/X (sg13g2_buf_4)
             0.0527    0.0012   25.2783 v _306__162/A (sg13g2_inv_1)
   0.0032    0.0372    0.0480   25.3263 ^ _306__162/Y (sg13g2_inv_1)
             0.0372    0.0001   25.3264 ^ captured_q[0]$_DFFE_NN0P_/CLK (sg13g2_dfrbpq_1)
                      -0.1915   24.8849   library setup time
                                24.8849   data required time
-------------------------------------------------------------------------------
                                24.8849   data required time
                               -20.2956   data arrival time
-------------------------------------------------------------------------------
                                 4.5893   slack (MET)
"""

LIBERTY = """\
library (kit) {
  cell (sg13g2_o21ai_1) {
    area : 7.2;
    pin (Y) {
      direction : "output";
      function : "!((A1+A2)*B1)";
      max_capacitance : 0.3;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0023;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.0017;
    }
  }
}
"""


def test_function_known_answers():
    print("checking Liberty functions against their truth tables")
    oai = gen_bist_paths.parse_function("!((A1+A2)*B1)")
    assert oai({"A1": 0, "A2": 0, "B1": 1}) == 1
    assert oai({"A1": 1, "A2": 0, "B1": 1}) == 0
    assert oai({"A1": 1, "A2": 1, "B1": 0}) == 1
    mux = gen_bist_paths.parse_function("(!S*A0)+(S*A1)")
    assert mux({"S": 0, "A0": 1, "A1": 0}) == 1
    assert mux({"S": 1, "A0": 1, "A1": 0}) == 0
    xnor = gen_bist_paths.parse_function("!(A^B)")
    assert [xnor({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 0, 0, 1]
    # A bare negation binds tighter than AND
    assert gen_bist_paths.parse_function("!A*B")({"A": 0, "B": 0}) == 0


@pytest.mark.parametrize("text", ["!((A+B)", "A**B", "A+", "A % B", ""])
def test_function_garbled_fails(text):
    with pytest.raises(PathError):
        gen_bist_paths.parse_function(text)


def test_liberty_pins_and_side_inputs():
    print("reading pin capacitance and choosing side inputs")
    pins = gen_bist_paths.liberty_cells(LIBERTY, ["sg13g2_o21ai_1"])["sg13g2_o21ai_1"]
    assert pins["A1"]["capacitance"] == pytest.approx(0.0021)
    assert pins["A2"]["capacitance"] == pytest.approx(0.0023)
    assert pins["Y"]["function"] == "!((A1+A2)*B1)"
    assert gen_bist_paths.side_inputs(pins, "A2", "Y", "rise", "fall") == {"A1": 0, "B1": 1}
    assert gen_bist_paths.side_inputs(pins, "B1", "Y", "fall", "rise") in (
        {"A1": 1, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 1})

    # An inverting cell cannot pass a rise as a rise
    with pytest.raises(PathError):
        gen_bist_paths.side_inputs(pins, "A2", "Y", "rise", "rise")
    with pytest.raises(PathError):
        gen_bist_paths.liberty_cells(LIBERTY, ["sg13g2_nand2_1"])


def test_xnor_side_input_follows_the_edges():
    print("an XNOR takes its side input from the edge directions")
    pins = {"A": {"direction": "input", "function": None, "capacitance": 0.002},
            "B": {"direction": "input", "function": None, "capacitance": 0.002},
            "Y": {"direction": "output", "function": "!(A^B)", "capacitance": 0.0}}
    assert gen_bist_paths.side_inputs(pins, "B", "Y", "rise", "rise") == {"A": 1}
    assert gen_bist_paths.side_inputs(pins, "B", "Y", "rise", "fall") == {"A": 0}


def test_report_stages():
    print("splitting a timing report into stages")
    [path] = gen_bist_paths.parse_report(READ_PATH)
    assert path["start"] == "Q[0]"
    assert path["end"] == "captured_q[0]$_DFFE_NN0P_"
    assert path["sta_slack_ns"] == pytest.approx(4.5893)
    port, buffer, mux, flop = path["arrival"]
    assert port == {"port": "Q[0]", "direction": "in", "edge": "fall", "load_pf": 0.0047}
    assert buffer["cell"] == "sg13g2_buf_1" and buffer["output"] == "X"
    assert mux["input"] == "A1" and mux["load_pf"] == pytest.approx(0.0044)
    assert flop["input"] == "D" and "output" not in flop
    clock = path["required"]
    assert clock[0]["load_pf"] == pytest.approx(0.0153)
    assert clock[2]["input_edge"] == "fall" and clock[2]["output_edge"] == "rise"
    assert clock[3]["input"] == "CLK"


@pytest.mark.parametrize("text", [
    "",
    READ_PATH.replace("data arrival time", "data time"),
    READ_PATH.replace("   0.0047    0.0325    0.0108   20.0108 v Q[0] (in)",
                      "   0.0047 x 0.0325    0.0108   20.0108 v Q[0] (in)"),
    READ_PATH.split("data required time")[0],
])
def test_report_garbled_fails(text):
    with pytest.raises(PathError):
        gen_bist_paths.parse_report(text)


def test_load_leaves_out_the_next_pin():
    print("lumping wire and other pins beside the next stage")
    assert gen_bist_paths._load({"load_pf": 0.0044, "next_pin_pf": 0.0014}) == pytest.approx(3.0)
    assert gen_bist_paths._load({"load_pf": 0.0014, "next_pin_pf": 0.0044}) == 0.0
    assert gen_bist_paths._load({}) == 0.0


def test_committed_deck_is_generated():
    print("regenerating the deck from the committed path list")
    record = json.loads(gen_bist_paths.PATHS.read_text())
    text = gen_bist_paths.build_deck(record)
    assert text == gen_bist_paths.DECK.read_text()
    assert "Generated by scripts/gen_bist_paths.py" in text
    for number in range(1, len(record["paths"]) + 1):
        assert f"print path{number}_slack_ns" in text


def test_capture_sense_follows_the_data_edge():
    print("a rising capture is judged above half supply, a falling one below")
    record = json.loads(gen_bist_paths.PATHS.read_text())
    text = gen_bist_paths.build_deck(record)
    for number, path in enumerate(record["paths"], start=1):
        last = path["data"][-1]
        edge = last.get("edge") or last.get("input_edge")
        sign = ">" if edge == "rise" else "<"
        assert f"if vcheck{number} {sign} half & vend{number} {sign} half" in text


def test_missing_path_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_bist_paths, "PATHS", tmp_path / "paths.json")
    with pytest.raises(PathError):
        gen_bist_paths.write_deck(check=True)
    with pytest.raises(PathError):
        gen_bist_paths.worst_lines([])


@pytest.mark.parametrize("values", [(3.5, 1.25), (1.25, 3.5)])
def test_worst_pick_in_ngspice(tmp_path, values):
    print(f"ngspice picks the least of {values}")
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    lines = ["worst pick", "V1 a 0 1", "R1 a 0 1k", ".control"]
    lines += [f"let lo{number} = {value}" for number, value in enumerate(values, start=1)]
    lines += gen_bist_paths.worst_lines(["lo1", "lo2"])
    lines += [".endc", ".end"]
    deck = tmp_path / "worst.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    printed = [line for line in result.stdout.splitlines()
               if line.startswith("bist_low_supply_slack_ns")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(1.25)
