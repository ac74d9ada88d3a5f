"""RTL runner helpers"""

import pytest

from rowlock import rtl

LSB = 10.23e-3


def test_signed_fields():
    print("two's complement of 4-bit trims and a 13-bit integral")
    assert [rtl.signed(value, 4) for value in (0x0, 0x7, 0x8, 0xF)] == [0, 7, -8, -1]
    assert rtl.signed(0x1FCC, 13) == -52
    assert rtl.signed(0x0034, 13) == 52


@pytest.mark.parametrize("before, after, step", [
    (10, 12, 2), (12, 10, -2), (63, 0, 1), (0, 63, -1), (62, 1, 3), (1, 62, -3), (20, 20, 0),
])
def test_code_step_takes_the_short_way(before, after, step):
    print(f"step from {before} to {after}")
    assert rtl.code_step(before, after) == step


@pytest.mark.parametrize("before, after, crossed", [
    (15, 16, {16}), (16, 15, {16}), (14, 16, {16}), (16, 14, {16}), (16, 17, set()), (17, 16, set()),
    (31, 32, {32}), (47, 48, {48}), (63, 0, {0}), (0, 63, {0}), (62, 0, {0}), (1, 63, {0}),
    (14, 15, set()), (33, 31, {32}),
])
def test_quadrant_boundaries_in_both_directions(before, after, crossed):
    print(f"boundaries between {before} and {after}")
    assert rtl.boundaries_crossed(before, after) == crossed


def test_expected_trim_at_the_range_ends():
    print("first crossing code with the half-LSB step, ends of the range")
    assert rtl.expected_trim(8 * LSB, LSB) == -8
    assert rtl.expected_trim(-7 * LSB, LSB) == 7
    assert rtl.expected_trim(-8.5 * LSB, LSB) is None
    assert rtl.expected_trim(9 * LSB, LSB) == -8


@pytest.mark.parametrize("offset_mv, code", [(12.0, -1), (-7.0, 1), (3.0, 0), (-21.0, 2), (0.0, 0)])
def test_expected_trim_known_answers(offset_mv, code):
    print(f"offset {offset_mv} mV")
    assert rtl.expected_trim(offset_mv * 1e-3, LSB) == code


def test_figures_are_read_by_name():
    print("figures among other output, the last value of a name wins")
    text = "case a: pass\nfailures = 2\ncases = 10\nnot a figure = x\nfailures = 1\n"
    assert rtl.read_figures(text, ("failures", "cases")) == {"failures": 1, "cases": 10}


@pytest.mark.parametrize("text", ["", "failures = 0\n", "failures = 0\ncases = ten\n", "failures: 0\ncases: 9\n"])
def test_missing_or_garbled_figures_fail(text):
    print(f"output {text!r}")
    with pytest.raises(rtl.RtlError):
        rtl.read_figures(text, ("failures", "cases"))


PASSED = """<testsuites><testsuite name="all"><testcase name="bench" classname="cases"/></testsuite></testsuites>"""
FAILED = """<testsuites><testsuite name="all"><testcase name="bench" classname="cases">
<failure message="crash"/></testcase></testsuite></testsuites>"""


def test_results_of_a_passed_test(tmp_path):
    print("results file with one passed test")
    path = tmp_path / "results.xml"
    path.write_text(PASSED)
    assert rtl.check_results(path) == ["bench"]


@pytest.mark.parametrize("text", [FAILED, "<testsuites></testsuites>", "<testsuites><testcase"])
def test_failed_empty_or_garbled_results_fail(tmp_path, text):
    print(f"results file {text[:40]!r}")
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(rtl.RtlError):
        rtl.check_results(path)


def test_missing_results_fail(tmp_path):
    print("no results file")
    with pytest.raises(rtl.RtlError):
        rtl.check_results(tmp_path / "results.xml")


def test_training_without_parameters_fails(tmp_path):
    print("training with no parameter file")
    with pytest.raises(rtl.RtlError, match="no lane parameters"):
        rtl.train(tmp_path / "missing.json", tmp_path, log=lambda message: None)


def test_training_without_icarus_fails(tmp_path, monkeypatch):
    print("training with no iverilog on PATH")
    parameters = tmp_path / "parameters.json"
    parameters.write_text("{}")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtl.RtlError, match="iverilog"):
        rtl.train(parameters, tmp_path / "run", log=lambda message: None)


def test_every_module_has_its_own_file():
    print("one module a file, top included")
    files = rtl.sources()
    assert any(path.stem == rtl.TOP for path in files)
    for path in files:
        text = path.read_text()
        assert text.count("\nmodule ") + text.startswith("module ") == 1, path.name
        assert f"module {path.stem}" in text, path.name


TRACE_ROW = {"word": 1, "state": 1, "trim_d0": -8, "trim_d1": 0, "trim_e0": 7, "trim_e1": -1, "pid": 0, "pie": 16}


def test_trace_is_written_with_its_columns_in_order(tmp_path):
    print("two trace rows")
    second = dict(TRACE_ROW, word=2, state=4, pid=63, pie=15)
    path = rtl.write_trace(tmp_path / "training_trace.csv", [TRACE_ROW, second])
    assert path.read_text().splitlines() == ["word,state,trim_d0,trim_d1,trim_e0,trim_e1,pid,pie",
                                             "1,1,-8,0,7,-1,0,16", "2,4,-8,0,7,-1,63,15"]


@pytest.mark.parametrize("rows", [[], [{"word": 1}], [dict(TRACE_ROW, pid=None)], [dict(TRACE_ROW, extra=1)],
                                  [dict(TRACE_ROW, state=True)], ["1,1,0,0,0,0,0,16"]])
def test_missing_or_garbled_trace_rows_fail(tmp_path, rows):
    with pytest.raises(rtl.RtlError):
        rtl.write_trace(tmp_path / "training_trace.csv", rows)
    assert not (tmp_path / "training_trace.csv").exists()
