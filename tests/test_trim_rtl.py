# ==============================================================================
# test_trim_rtl.py                   Trim search codes in Icarus
# ==============================================================================
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_ideal_codes_and_restart(tmp_path):
    binary = tmp_path / "tb_trim_codes.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary),
         str(ROOT / "tests/rtl/tb_trim_codes.sv"), str(ROOT / "rtl/isagate_trim.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)

    passes = re.findall(r"^pass ideal = (\d+) final = (\d+)$", result.stdout, re.M)
    summary = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    assert summary, result.stdout
    assert int(summary.group(1)) == 0, result.stdout
    assert [int(ideal) for ideal, _ in passes] == [0, 12, 16, 20, 31, 31, 5, 20, 9]
