# ----------------------------------------------------------------------------
# test_logic.py  trim register bench counts
# ----------------------------------------------------------------------------
import os

import pytest

from boslf import logic


CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_count_of_known_log():
    with open(os.path.join(CASES, "logic_bench.log")) as handle:
        assert logic.read_count(handle.read(), "failures") == 2


@pytest.mark.parametrize("text", [
    "",
    "failures =\n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_count_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


# ----------------------------------------------------------------------------
# Benches in Icarus
# ----------------------------------------------------------------------------

def test_benches_pass_on_the_register(tmp_path):
    for top, source, name in logic.BENCHES:
        assert logic.run_bench(top, source, name, tmp_path) == 0


def test_broken_bench_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.run_bench("broken_tb", str(broken), "failures", tmp_path)


def test_bench_without_finish_fails(tmp_path):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb; initial $display(\"failures = 0\"); endmodule\n")
    with pytest.raises(logic.LogicError, match="finish"):
        logic.run_bench("silent_tb", str(silent), "failures", tmp_path)
