import pytest

from noatally.logic import BenchError, read_figure

FINISH = "benches/burst_tb.sv:386: $finish called at 124488000 (1ps)"


def output(*lines):
    return "\n".join(lines + (FINISH,))


def test_clean_bench_reads_zero():
    text = output("pixel model: COL 1095.60 mV at reset, step 3.596 mV", "failures = 0")
    assert read_figure(text, "failures", "FAIL") == 0


def test_each_listed_miss_is_counted():
    text = output("FAIL at 10 ns: count 1: 2 pulses, expected 1",
                  "FAIL at 20 ns: count 1: pulse 2 follows the last by 8 clocks",
                  "failures = 2")
    assert read_figure(text, "failures", "FAIL") == 2


def test_other_figure_and_marker():
    text = output("UNKNOWN at 40 ns (clock): INJ x BUSY 0 response x0", "unknown_outputs = 1")
    assert read_figure(text, "unknown_outputs", "UNKNOWN") == 1


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="0 lines"):
        read_figure(output("logic bench: 859 checks"), "failures", "FAIL")


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="2 lines"):
        read_figure(output("failures = 0", "failures = 0"), "failures", "FAIL")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_garbled_figure_fails(value):
    with pytest.raises(BenchError, match="unreadable"):
        read_figure(output(f"failures = {value}"), "failures", "FAIL")


def test_count_that_disagrees_with_the_list_fails():
    with pytest.raises(BenchError, match="3 misses"):
        read_figure(output("FAIL a", "FAIL b", "FAIL c", "failures = 1"), "failures", "FAIL")
    with pytest.raises(BenchError, match="0 misses"):
        read_figure(output("failures = 2"), "failures", "FAIL")


def test_bench_that_stopped_early_fails():
    with pytest.raises(BenchError, match="finish"):
        read_figure("failures = 0\n", "failures", "FAIL")
