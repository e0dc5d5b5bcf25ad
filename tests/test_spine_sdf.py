import os
import re
import shutil
import subprocess

import pytest

from agate_ladder.flow import Corner
from agate_ladder.spines import liberty, sdf
from agate_ladder.spines.sdf import SdfError, Stage

CASES = "tests/cases"
CHAIN = f"{CASES}/spine_chain.lib"
CORNER = Corner("nominal", 25.0, "tt", 1.8)
STAGES = [Stage("pre_0", "agate_buf_2", "A", "X"), Stage("load_0", "agate_inv_4", "A", "Y")]
VERILOG = """module chain (in_0, out_0);
  input in_0;
  output out_0;
  wire drive_0;
  agate_buf_2 pre_0 (.A(in_0), .X(drive_0));
  agate_inv_4 load_0 (.A(drive_0), .Y(out_0));
endmodule
"""


def delays():
    return sdf.chain_delays(STAGES, liberty.read(CHAIN), 0.03, 0.011)


def iopath(text, instance):
    block = re.search(rf"\(INSTANCE {instance}\).*?\(IOPATH A \w+ \(([-0-9.]+):\S+ \(([-0-9.]+):", text, re.S)
    return float(block.group(1)), float(block.group(2))


def test_sdf_delay_is_the_liberty_lookup_worked_by_hand():
    # pre_0, output rising: input slew 0.03 ns in 0.02 to 0.1, load the rise capacitance of agate_inv_4's
    # pin, 0.004 pF in 0.001 to 0.011, so u = 0.125 and v = 0.3 on the corners 0.10, 0.14, 0.26, 0.20:
    # 0.875 * 0.7 * 0.10 + 0.125 * 0.7 * 0.14 + 0.125 * 0.3 * 0.26 + 0.875 * 0.3 * 0.20 = 0.13575 ns,
    # and the rise transition from 0.04, 0.08, 0.18, 0.12 the same way is 0.06975 ns.
    # load_0, output falling on that edge: u = (0.06975 - 0.02) / 0.2 = 0.24875 and v = 0.5 on 0.04, 0.08,
    # 0.13, 0.07: 0.75125 * 0.5 * 0.04 + 0.24875 * 0.5 * 0.08 + 0.24875 * 0.5 * 0.13 + 0.75125 * 0.5 * 0.07.
    text = sdf.sdf_text("chain", delays(), CORNER)
    assert iopath(text, "pre_0")[0] == pytest.approx(0.13575, abs=1e-6)
    assert iopath(text, "load_0")[1] == pytest.approx(0.0674375, abs=1e-6)
    found = {(delay.stage.instance, delay.sense): delay for delay in delays()}
    assert found[("pre_0", "rise")].slew_ns == pytest.approx(0.06975, abs=1e-12)
    assert found[("load_0", "fall")].input_slew_ns == pytest.approx(0.06975, abs=1e-12)


def test_a_rise_and_a_fall_delay_for_every_instance_with_the_corner():
    text = sdf.sdf_text("chain", delays(), CORNER)
    assert text.count("(IOPATH ") == 2 and text.count("(CELL\n") == 2
    assert '(CELLTYPE "agate_inv_4")' in text and "(TIMESCALE 1ns)" in text
    assert "(VOLTAGE 1.8:1.8:1.8)" in text and '(PROCESS "tt")' in text and "(TEMPERATURE 25:25:25)" in text
    rise, fall = iopath(text, "load_0")
    assert rise != fall


def test_a_lookup_past_an_axis_fails():
    with pytest.raises(SdfError, match="outside the table's axes"):
        sdf.chain_delays(STAGES, liberty.read(CHAIN), 0.03, 0.03)
    with pytest.raises(SdfError, match="outside the table's axes"):
        sdf.chain_delays(STAGES, liberty.read(CHAIN), 0.11, 0.011)


def test_a_cell_missing_from_liberty_fails():
    with pytest.raises(SdfError, match="no Liberty cell agate_buf_8"):
        sdf.chain_delays([Stage("pre_0", "agate_buf_8", "A", "X")], liberty.read(CHAIN), 0.03, 0.011)
    with pytest.raises(SdfError, match="no stage"):
        sdf.chain_delays([], liberty.read(CHAIN), 0.03, 0.011)


def test_repeated_instances_are_refused():
    twice = delays() + delays()
    with pytest.raises(SdfError, match="two rise delays"):
        sdf.sdf_text("chain", twice, CORNER)


def run_sta(folder, script):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = folder / "script.tcl"
    path.write_text(script)
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def test_opensta_reads_the_sdf_with_no_warning_and_times_with_its_delays(tmp_path):
    (tmp_path / "chain.v").write_text(VERILOG)
    sdf.write(tmp_path / "chain.sdf", "chain", delays(), CORNER)
    done = run_sta(tmp_path, "\n".join([
        f"read_liberty {os.path.abspath(CHAIN)}", "read_verilog chain.v", "link_design chain", "read_sdf chain.sdf",
        "set_input_delay 0 [get_ports in_0]", "set_input_transition 0.03 [get_ports in_0]",
        "set_load 0.011 [get_ports out_0]", "sta::find_timing -full_update",
        "puts \"arrival [get_property [get_pins load_0/Y] arrival_max_fall]\""]) + "\n")
    output = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?i)warning|error", output), output
    assert float(re.search(r"arrival (\S+)", output).group(1)) == pytest.approx(0.13575 + 0.0674375, abs=2e-6)


@pytest.mark.parametrize("text", ["", "(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (CELL (CELLTYPE \"agate_buf_2\")\n"])
def test_opensta_fails_on_a_garbled_sdf(tmp_path, text):
    (tmp_path / "chain.v").write_text(VERILOG)
    (tmp_path / "chain.sdf").write_text(text)
    done = run_sta(tmp_path, "\n".join([f"read_liberty {os.path.abspath(CHAIN)}", "read_verilog chain.v",
                                        "link_design chain", "read_sdf chain.sdf"]) + "\n")
    assert done.returncode != 0 or re.search(r"(?i)warning|error", done.stdout + done.stderr)
