import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_search_and_decisions(tmp_path):
    binary = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(binary),
                    str(ROOT / "rtl/ocore_ctrl.sv"), str(ROOT / "tests/ctrl_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    assert figures.get("failures") == "0", done.stdout
    assert int(figures["cal_cycles"]) <= 100
    assert figures["code"] == "20"
