import pytest

from benches import logic

CASES = logic.Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_bench_summary_gives_failures_and_cases():
    assert logic.bench_summary(read("bench_pass.log")) == (0, 5340)
    assert logic.bench_summary(read("bench_fail.log")) == (2075, 3296)


@pytest.mark.parametrize("name", ["bench_no_summary.log", "bench_garbled.log", "bench_twice.log"])
def test_bench_without_one_clean_summary_fails(name):
    with pytest.raises(ValueError):
        logic.bench_summary(read(name))


def test_reset_summary_gives_unknown_bits_and_resets():
    assert logic.reset_summary(read("reset_clean.log")) == (0, 25)
    assert logic.reset_summary(read("reset_unknown.log")) == (10, 25)


@pytest.mark.parametrize("name", ["reset_none.log", "reset_garbled.log", "bench_pass.log"])
def test_reset_without_a_usable_summary_fails(name):
    with pytest.raises(ValueError):
        logic.reset_summary(read(name))


def test_compile_error_fails(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog"):
        logic.simulate("chows_ctrl_tb", CASES / "broken_tb.sv", tmp_path)


def test_fatal_stop_fails_even_after_a_summary(tmp_path):
    with pytest.raises(RuntimeError, match="vvp"):
        logic.simulate("chows_ctrl_tb", CASES / "fatal_tb.sv", tmp_path)
