# ==============================================================================
# test_logic_bench.py                Summary parsing of the logic bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_search_pass():
    assert logic.parse_failures(read("logic_search_pass.log")) == 0


def test_sequence_failures_are_counted():
    assert logic.parse_failures(read("logic_sequence_fail.log")) == 5


def test_reset_pass():
    assert logic.parse_reset(read("logic_reset_pass.log")) == 0


def test_reset_unknowns():
    assert logic.parse_reset(read("logic_reset_unknowns.log")) == 1600


# ------------------------------------------------------------------------------
# Outputs that must not give a figure
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    "logic_search_no_summary.log",
    "logic_search_garbled.log",
    "logic_search_miscount.log",
])
def test_search_refused(name):
    with pytest.raises(logic.BenchError):
        logic.parse_failures(read(name))


def test_reset_sequence_error_refused():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(read("logic_reset_sequence_error.log"))


def test_reset_count_without_named_unknowns_refused():
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_unknowns = 3\n")


def test_summary_twice_refused():
    text = read("logic_search_pass.log") + "failures = 0\n"
    with pytest.raises(logic.BenchError):
        logic.parse_failures(text)


def test_empty_output_refused():
    with pytest.raises(logic.BenchError):
        logic.parse_failures("")


def test_missing_source_refused(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.compile_bench("tb_trim_search", [tmp_path / "absent.sv"], tmp_path)


def test_failed_simulation_refused(tmp_path):
    with pytest.raises(logic.BenchError, match="vvp failed"):
        logic.simulate("tb_trim_power", tmp_path / "absent.vvp", tmp_path)


def test_every_bench_has_its_sources():
    for top, (sources, _) in logic.RUNS.items():
        assert all(path.is_file() for path in sources), top


def test_search_shards_cover_every_part_once():
    # The search bench's 22 parts (6 fixed, 16 drawn) are shared out in order.
    for top, shards in logic.SHARDS.items():
        assert top in logic.RUNS
        assert shards[0][0] == 0 and shards[-1][1] == 22
        assert all(left[1] == right[0] for left, right in zip(shards, shards[1:]))
        assert all(first < last for first, last in shards)
