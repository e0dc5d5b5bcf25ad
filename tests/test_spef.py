import re
from datetime import datetime, timezone
from pathlib import Path

import pytest

from agate_ladder import readers
from agate_ladder.provenance import Provenance
from agate_ladder.readers import ReaderError
from agate_ladder.timing.handcheck import pin_capacitance_f
from agate_ladder.views import spef
from agate_ladder.views.rc import RcError, RcPart, first_moment_s
from agate_ladder.views.spef import SpefError, TimedNet

CASES = Path(__file__).resolve().parent / "cases"
HAND = CASES / "spef_hand.spef"
TT = Path(__file__).resolve().parent.parent / "lib" / "agate_drivers__tt_025C_1v80.lib"
PS = 1e-12
FF_PER_UM = 0.2e-15


@pytest.fixture(scope="module")
def met1_long(nominal):
    record = nominal["met1"]
    return RcPart("met1_w0p14", "met1", 0.14, 8000.0, 32, "tt", record.wire_sheet_ohm / 0.14, FF_PER_UM)


@pytest.fixture(scope="module")
def met1_short(nominal):
    record = nominal["met1"]
    return RcPart("met1_w0p14", "met1", 0.14, 1000.0, 8, "tt", record.wire_sheet_ohm / 0.14, FF_PER_UM)


def garbled(old, new, text=None):
    text = HAND.read_text() if text is None else text
    assert old in text, old
    return text.replace(old, new, 1)


# hand check of the totals

def test_met1_totals_match_hand_calculation(met1_long):
    # met1 nominal: 0.125 ohm/sq at 30 C, tc1 3.179e-3, tc2 3.094e-7, so at 25 C
    # the factor is 1 - 5 x 3.179e-3 + 25 x 3.094e-7 = 0.9841127 and the sheet 0.1230141 ohm/sq.
    # At 0.14 um that is 0.8786721 ohm/um, and 8000 um give R = 7029.38 ohm.
    # C = 0.2 fF/um x 8000 um = 1.6 pF. The 32 cells hold 219.668 ohm and 50 fF each,
    # with 25 fF at each end node.
    net = TimedNet(0, met1_long, "agate_buf_8", "agate_inv_4", 100 * PS, 80 * PS)
    text = spef.spef_text([net], "spine_rc", "tt", [])
    resistance, capacitance = spef.total_resistance_and_capacitance(text, "spine_0")
    assert resistance == pytest.approx(7029.38, abs=0.01)
    assert capacitance == pytest.approx(1.6e-12, rel=1e-12)
    assert f"1 drv_0:X spine_0:1 {spef.spef_number(met1_long.cell_resistance_ohm)}" in text
    assert met1_long.cell_resistance_ohm == pytest.approx(219.668, abs=1e-3)
    assert "1 drv_0:X 0.025\n2 spine_0:1 0.05\n" in text
    assert "\n33 load_0:A 0.025\n*RES\n" in text


def test_hand_file_totals():
    # spine_3: 2 x 0.125 kohm = 250 ohm, 12.5 + 25 + 12.5 fF = 50 fF
    # spine_4: 1.5 kohm, 3 fF
    text = HAND.read_text()
    assert spef.total_resistance_and_capacitance(text, "spine_3") == (pytest.approx(250.0, rel=1e-12),
                                                                       pytest.approx(50e-15, rel=1e-12))
    assert spef.total_resistance_and_capacitance(text, "spine_4") == (pytest.approx(1500.0, rel=1e-12),
                                                                       pytest.approx(3e-15, rel=1e-12))


@pytest.mark.parametrize("cells, ohm_per_um, farad_per_um, length_um", [
    (1, 0.3333333333333333, 1.0 / 7 * 1e-15, 500.0),
    (7, 1.2345678901234e-3, 0.123456789e-15, 6000.0),
    (32, 0.8786722, 0.2e-15, 8000.0),
    (300, 0.0311, 0.15e-15, 700.0),
])
def test_totals_round_trip(cells, ohm_per_um, farad_per_um, length_um):
    part = RcPart("line", "met3", 0.3, length_um, cells, "tt", ohm_per_um, farad_per_um)
    nets = [TimedNet(5, part, "agate_inv_4", "agate_inv_4", 50 * PS, 50 * PS),
            TimedNet(6, part, "agate_buf_8", "agate_inv_4", 50 * PS, 50 * PS)]
    text = spef.spef_text(nets, "spine_rc", "ss", ["first line", "second line"])
    for net in ("spine_5", "spine_6"):
        resistance, capacitance = spef.total_resistance_and_capacitance(text, net)
        assert resistance == pytest.approx(part.resistance_ohm, rel=1e-9)
        assert capacitance == pytest.approx(part.capacitance_f, rel=1e-9)
    assert text.count("*D_NET") == 2 and text.count("\n*END\n") == 2


# written text

def test_spef_header_and_nodes(met1_short):
    before = datetime.now(timezone.utc).replace(microsecond=0)
    net = TimedNet(3, met1_short, "agate_inv_4", "agate_inv_4", 100 * PS, 80 * PS)
    text = spef.spef_text([net], "spine_rc", "tt", ["from a test"])
    for line in ('*SPEF "IEEE 1481-1998"', '*DESIGN "spine_rc"', "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
                 "*L_UNIT 1 HENRY", "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "// from a test",
                 "*D_NET spine_3 0.2", "*I drv_3:Y O *D agate_inv_4", "*I load_3:A I *D agate_inv_4",
                 "1 drv_3:Y spine_3:1 ", "8 spine_3:7 load_3:A ", "9 load_3:A 0.0125"):
        assert f"\n{line}" in "\n" + text, line
    stamp = re.search(r'^\*DATE "(.*) UTC"$', text, re.M).group(1)
    written = datetime.strptime(stamp, "%Y-%m-%d %H:%M:%S").replace(tzinfo=timezone.utc)
    assert before <= written <= datetime.now(timezone.utc)
    assert "spine_3:8" not in text and "spine_3:0" not in text


def test_verilog_top(met1_short):
    nets = [TimedNet(0, met1_short, "agate_buf_8", "agate_inv_4", 100 * PS, 80 * PS),
            TimedNet(4, met1_short, "agate_inv_4", "agate_inv_4", 100 * PS, 80 * PS)]
    assert spef.verilog_text(nets, "spine_rc") == (
        "// written by agate_ladder.views.spef\n"
        "module spine_rc (in_0, out_0, in_4, out_4);\n"
        "  input in_0;\n  output out_0;\n  wire spine_0;\n"
        "  input in_4;\n  output out_4;\n  wire spine_4;\n\n"
        "  agate_buf_8 drv_0 (.A(in_0), .X(spine_0));\n"
        "  agate_inv_4 load_0 (.A(spine_0), .Y(out_0));\n"
        "  agate_inv_4 drv_4 (.A(in_4), .Y(spine_4));\n"
        "  agate_inv_4 load_4 (.A(spine_4), .Y(out_4));\n"
        "endmodule\n")


# OpenSTA

@pytest.fixture(scope="module")
def timed(met1_long, met1_short, tmp_path_factory):
    # nets 2 to 5 carry a slow edge on one input sense and a fast one on the other, in both orders
    nets = [TimedNet(0, met1_long, "agate_buf_8", "agate_inv_4", 100 * PS, 80 * PS),
            TimedNet(1, met1_short, "agate_inv_4", "agate_inv_4", 100 * PS, 80 * PS),
            TimedNet(2, met1_short, "agate_buf_8", "agate_inv_4", 1000 * PS, 20 * PS),
            TimedNet(3, met1_short, "agate_buf_8", "agate_inv_4", 20 * PS, 1000 * PS),
            TimedNet(4, met1_short, "agate_inv_4", "agate_inv_4", 1000 * PS, 20 * PS),
            TimedNet(5, met1_short, "agate_inv_4", "agate_inv_4", 20 * PS, 1000 * PS)]
    return nets, spef.time_nets(nets, [TT], tmp_path_factory.mktemp("spef"), "tt")


def test_sta_reads_buffer_and_inverter_nets_cleanly(met1_long, met1_short, tmp_path):
    nets = [TimedNet(0, met1_long, "agate_buf_8", "agate_inv_4", 100 * PS, 80 * PS),
            TimedNet(1, met1_short, "agate_inv_4", "agate_inv_4", 100 * PS, 80 * PS)]
    timings = spef.time_nets(nets, [TT], tmp_path, "tt")
    assert sorted(timings) == [(0, "fall"), (0, "rise"), (1, "fall"), (1, "rise")]
    assert (tmp_path / "spine_rc.spef").is_file() and (tmp_path / "spine_rc.v").is_file()
    for timing in timings.values():
        assert timing.input_arrival_s == 0.0
        assert timing.delay_s > 0 and timing.far_slew_s > 0


def test_wire_delay_lies_between_step_and_slow_ramp_response(timed):
    # OpenSTA's dmp_ceff_elmore passes the driver's waveform through one pole at the Elmore delay
    # tau = R (C/2 + C_L) of the tree to load_k/A. At 50 % such a pole lags a step by ln 2 tau and a
    # slow ramp by tau, so arrival(load/A) - arrival(drv/out) lies in [0.693, 1] tau. The bounds are
    # widened by about 3 % because OpenSTA finds each crossing only to 1 % of its time. A factor
    # of 2 in R or C falls outside them.
    nets, timings = timed
    receiver_f = pin_capacitance_f("agate_inv_4", path=TT)
    for net in nets:
        tau = first_moment_s(net.part, receiver_f)
        for sense in spef.SENSES:
            timing = timings[(net.index, sense)]
            assert timing.elmore_s == pytest.approx(tau, rel=1e-5)
            assert 0.67 * tau <= timing.wire_delay_s <= 1.03 * tau, (net.index, sense, timing.wire_delay_s / tau)


def test_long_net_elmore_beside_hand_numbers(timed):
    # tau = 7029.38 ohm x (0.8 pF + 8.23 fF of agate_inv_4's pin) = 5.681 ns
    _, timings = timed
    for sense in spef.SENSES:
        timing = timings[(0, sense)]
        assert timing.elmore_s == pytest.approx(5.681e-9, rel=1e-3)
        assert timing.delay_s > timing.wire_delay_s > 0.67 * 5.681e-9


def test_far_end_sense_follows_the_driver(timed):
    # A slow input edge delays the far-end edge that it causes: for agate_buf_8 the same sense,
    # for agate_inv_4 the other.
    _, timings = timed
    for index in (2, 3):
        for sense in spef.SENSES:
            assert timings[(index, sense)].input_sense == sense
    for index in (4, 5):
        assert timings[(index, "rise")].input_sense == "fall"
        assert timings[(index, "fall")].input_sense == "rise"

    def delay(index, sense):
        return timings[(index, sense)].delay_s

    assert delay(2, "rise") > delay(3, "rise") + 20 * PS
    assert delay(2, "fall") < delay(3, "fall") - 20 * PS
    assert delay(4, "rise") < delay(5, "rise") - 20 * PS
    assert delay(4, "fall") > delay(5, "fall") + 20 * PS


# refused nets and names

@pytest.mark.parametrize("field, value", [
    ("rise_transition_s", 0.0), ("rise_transition_s", -1 * PS), ("fall_transition_s", 0.0),
    ("fall_transition_s", float("nan")), ("fall_transition_s", float("inf")), ("rise_transition_s", True),
    ("rise_transition_s", "100e-12"), ("index", -1), ("index", 1.0), ("index", True),
    ("driver", "agate_nand2_1"), ("driver", "nokit_buf_8"), ("receiver", "agate_nor2_1"), ("part", None),
])
def test_net_refuses_values(met1_short, field, value):
    values = dict(index=0, part=met1_short, driver="agate_buf_8", receiver="agate_inv_4",
                  rise_transition_s=100 * PS, fall_transition_s=80 * PS)
    TimedNet(**values)
    values[field] = value
    with pytest.raises(SpefError, match=field):
        TimedNet(**values)


def test_net_takes_values_just_inside(met1_short):
    net = TimedNet(0, met1_short, "agate_inv_4", "agate_buf_8", 1e-18, 1e-18)
    assert net.driver_output == "Y" and net.input_sense("rise") == "fall"
    with pytest.raises(SpefError, match="neither rise nor fall"):
        net.input_sense("up")


def test_part_refuses_non_positive_capacitance():
    with pytest.raises(RcError, match="farad_per_um"):
        RcPart("line", "met1", 0.14, 1000.0, 8, "tt", 0.9, 0.0)


def test_net_lists_and_names_refused(met1_short):
    net = TimedNet(0, met1_short, "agate_buf_8", "agate_inv_4", 100 * PS, 80 * PS)
    with pytest.raises(SpefError, match="no net given"):
        spef.spef_text([], "spine_rc", "tt", [])
    with pytest.raises(SpefError, match="net indices repeat: 0"):
        spef.verilog_text([net, net], "spine_rc")
    with pytest.raises(SpefError, match="design 'spine rc'"):
        spef.spef_text([net], "spine rc", "tt", [])
    with pytest.raises(SpefError, match="module '1top'"):
        spef.verilog_text([net], "1top")
    with pytest.raises(SpefError, match="header line"):
        spef.spef_text([net], "spine_rc", "tt", ["two\nlines"])


# garbled SPEF

@pytest.mark.parametrize("old, new, message", [
    ("1 drv_3:X spine_3:1 0.125", "1 drv_3:X spine_3:1 0.1.25", "line 26: '0.1.25' is not a number"),
    ("1 drv_3:X spine_3:1 0.125", "1 drv_3:X 0.125", "line 26: .* is not 'id node node resistance'"),
    ("1 drv_3:X spine_3:1 0.125", "1 drv_3:X spine_3:1 -0.125", "not positive"),
    ("2 spine_3:1 25", "2 spine_3:1 0", "not positive"),
    ("2 spine_3:1 25", "2 spine_3:1 25 26", "is not 'id node capacitance'"),
    ("*D_NET spine_3 50", "*D_NET spine_3 51", "total of 51, but its \\*CAP entries sum to 50.0"),
    ("*D_NET spine_3 50", "*D_NET spine_3", "is not '\\*D_NET spine_3 total'"),
    ("*D_NET spine_4 3.0", "*D_NET spine_3 3.0", "SPEF holds 2 \\*D_NET spine_3"),
    ("*D_NET spine_3 50", "*D_NET spine_5 50", "SPEF holds 0 \\*D_NET spine_3"),
    ("load_3:A 0.125\n*END", "load_3:A 0.125\n", "\\*D_NET spine_3 has no \\*END"),
    ("*RES\n1 drv_3:X", "1 drv_3:X", "spine_3 has no \\*RES entries"),
    ("*RES\n1 drv_3:X", "*RES\n*CAP\n1 drv_3:X", "a second \\*CAP"),
    ("*CONN\n*I drv_3:X", "*I drv_3:X", "unexpected '\\*I drv_3:X O \\*D agate_buf_8'"),
    ("*CAP\n1 drv_3:X", "*RES\n1 drv_3:X", "a second \\*RES"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 AF", "'\\*C_UNIT 1 AF' is not"),
    ("*C_UNIT 1 FF\n", "", "0 \\*C_UNIT lines"),
    ("*R_UNIT 1 KOHM", "*R_UNIT 0 KOHM", "not positive"),
])
def test_reader_fails_on_garbled_spef(old, new, message):
    with pytest.raises(SpefError, match=message):
        spef.total_resistance_and_capacitance(garbled(old, new), "spine_3")


def test_reader_refuses_no_text():
    with pytest.raises(SpefError, match="not a string"):
        spef.total_resistance_and_capacitance(None, "spine_3")
    with pytest.raises(SpefError, match="0 \\*C_UNIT"):
        spef.total_resistance_and_capacitance("", "spine_3")


@pytest.mark.parametrize("error, fails", [(0.5e-9, False), (2e-9, True)])
def test_net_total_tolerance(met1_long, error, fails):
    net = TimedNet(0, met1_long, "agate_buf_8", "agate_inv_4", 100 * PS, 80 * PS)
    text = spef.spef_text([net], "spine_rc", "tt", [])
    total = re.search(r"^\*D_NET spine_0 (\S+)$", text, re.M).group(1)
    text = text.replace(f"*D_NET spine_0 {total}", f"*D_NET spine_0 {float(total) * (1 + error)!r}")
    if fails:
        with pytest.raises(SpefError, match="its \\*CAP entries sum to"):
            spef.total_resistance_and_capacitance(text, "spine_0")
    else:
        assert spef.total_resistance_and_capacitance(text, "spine_0")[1] == pytest.approx(1.6e-12, rel=1e-9)


# OpenSTA failures

@pytest.fixture
def one_net(met1_short):
    return [TimedNet(0, met1_short, "agate_buf_8", "agate_inv_4", 100 * PS, 80 * PS)]


@pytest.mark.parametrize("old, new, message", [
    ("*RES\n1 drv_0:X spine_0:1", "*RES\n1 drv_0:X spine_0:1 spine_0:2", "Error: 1670 .* syntax error"),
    ("*I load_0:A I", "*I load_9:A I", "Warning 1648: .* instance load_9:A not found"),
    ("*D_NET spine_0", "*D_NET spine_7", "Warning 1650: .* net spine_7 not found"),
])
def test_sta_fails_on_garbled_spef(monkeypatch, one_net, tmp_path, old, new, message):
    written = spef.spef_text
    monkeypatch.setattr(spef, "spef_text", lambda *args: garbled(old, new, written(*args)))
    with pytest.raises(SpefError, match=message):
        spef.time_nets(one_net, [TT], tmp_path, "tt")


@pytest.mark.parametrize("old, new, message", [
    ("module spine_rc", "module spine_other", "Error: 1398 spine_rc is not a verilog module"),
    ("agate_buf_8 drv_0", "agate_buf_9 drv_0", "Warning 198: .* module agate_buf_9 not found"),
    (".A(spine_0)", ".B(spine_0)", "Warning 201: .* instance load_0 port B not found"),
])
def test_sta_fails_on_top_that_does_not_link(monkeypatch, one_net, tmp_path, old, new, message):
    written = spef.verilog_text
    monkeypatch.setattr(spef, "verilog_text", lambda *args: garbled(old, new, written(*args)))
    with pytest.raises(SpefError, match=message):
        spef.time_nets(one_net, [TT], tmp_path, "tt")


def test_the_spef_names_the_run_that_made_it(one_net, tmp_path):
    source = Provenance("python -m agate_ladder run --sample ci", "0123abcd4567", "ci")
    spef.time_nets(one_net, [TT], tmp_path, "tt", source=source)
    comments = [line for line in (tmp_path / "spine_rc.spef").read_text().splitlines() if line.startswith("//")]
    assert comments[2:4] == ["// Made by `python -m agate_ladder run --sample ci` at commit 0123abcd4567, sample ci",
                             f"// Liberty: {TT}"]


def test_sta_fails_on_missing_liberty(one_net, tmp_path):
    with pytest.raises(SpefError, match=re.escape(f"Liberty file not found: {tmp_path / 'tt.lib'}")):
        spef.time_nets(one_net, [TT, tmp_path / "tt.lib"], tmp_path, "tt")
    with pytest.raises(SpefError, match="no Liberty file given"):
        spef.time_nets(one_net, [], tmp_path, "tt")


def test_sta_fails_on_exit_code(monkeypatch, one_net, tmp_path):
    monkeypatch.setattr(spef, "STA_SCRIPT", CASES / "spef_exit_code.tcl")
    with pytest.raises(SpefError, match="exit code 3"):
        spef.time_nets(one_net, [TT], tmp_path, "tt")


def result(index=0, sense="rise", input_sense="rise", times=("0.000000", "100.5", "300.25", "250.0"), elmore="2e-10"):
    return "\t".join(["agate_spine", str(index), sense, input_sense, *times, elmore])


FALL = result(sense="fall", input_sense="fall")


def test_results_read(one_net):
    timings = spef.read_results(f"{result()}\n{FALL}\n", one_net)
    rise = timings[(0, "rise")]
    assert rise.delay_s == pytest.approx(300.25e-12) and rise.wire_delay_s == pytest.approx(199.75e-12)
    assert rise.far_slew_s == pytest.approx(250e-12) and rise.elmore_s == 2e-10
    assert timings[(0, "fall")].input_sense == "fall"


@pytest.mark.parametrize("lines, message", [
    ([result()], "printed no result for spine_0 fall"),
    ([result(times=("0.000000", "-INF", "-INF", "0.000000")), FALL], "spine_0 rise: OpenSTA gives no arrival \\(-INF\\)"),
    ([result(times=("0.000000", "100.5", "abc", "250.0")), FALL], "printed 'abc' where a time belongs"),
    ([result(times=("0.000000", "400.5", "300.25", "250.0")), FALL], "do not follow the path"),
    ([result(elmore="0.0"), FALL], "Elmore delay of '0.0', so it holds no parasitics"),
    ([result(input_sense="fall"), FALL], "gives a fall input edge for a rise far end, expected rise"),
    ([result() + "\tmore", FALL], "does not read as a result line"),
    ([result(sense="up"), FALL], "does not read as a result line"),
    ([result(), FALL, result()], "printed spine_0 rise twice"),
    ([result(), FALL, result(index=1)], "results for nets not given: spine_1 rise"),
    ([result(), FALL, "delay_calc: DMP failed - findRoot: max iterations exceeded c2=0.1 rpi=2 c1=0.3 rd=1"],
     "fell back to the Elmore delay"),
])
def test_results_refused(one_net, lines, message):
    with pytest.raises(SpefError, match=message):
        spef.read_results("\n".join(lines) + "\n", one_net)


def test_sta_script_fails_without_its_inputs(one_net, tmp_path):
    spef_path, verilog_path = tmp_path / "spine_rc.spef", tmp_path / "spine_rc.v"
    spef_path.write_text(spef.spef_text(one_net, "spine_rc", "tt", []))
    verilog_path.write_text(spef.verilog_text(one_net, "spine_rc"))
    command = ("sta", "-no_init", "-no_splash", "-exit", str(spef.STA_SCRIPT))
    inputs = dict(AGATE_LIBERTY=str(TT), AGATE_VERILOG=str(verilog_path), AGATE_TOP="spine_rc",
                  AGATE_SPEF=str(spef_path), AGATE_NETS="0 A X 100.0 80.0")
    readers.run("sta", command, readers.tool_environment(**inputs), "all inputs")
    environment = readers.tool_environment(**dict(inputs, AGATE_NETS=""))
    with pytest.raises(ReaderError, match="AGATE_NETS is not set"):
        readers.run("sta", command, environment, "no nets")
    environment = readers.tool_environment(**dict(inputs, AGATE_NETS="0 A X 100.0"))
    with pytest.raises(ReaderError, match="AGATE_NETS does not hold five words a net"):
        readers.run("sta", command, environment, "four words")
