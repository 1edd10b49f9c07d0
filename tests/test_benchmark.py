import pytest

from uglis.benchmark import BenchmarkError, line, parse_line, summary, table


def test_median_of_odd_and_even_runs():
    rows = summary({"load": [3.0, 1.0, 2.0], "alter": [4e-5, 1e-5, 3e-5, 2e-5]})
    assert rows == [("load", 2.0, 3), ("alter", 2.5e-5, 4)]


def test_table_lines_up_columns():
    text = table([("model load", 3.5, 3), ("alter of a source", 2.5e-5, 12)])
    assert text.splitlines() == [
        "operation         | median s | runs",
        "model load        | 3.500000 |    3",
        "alter of a source | 0.000025 |   12",
    ]


LINE_TEXT = "benchmark: load 3.6000 s, transient 0.2900 s, search 0.1800 s, batch 8.2000 s, draw 0.0760 s"


def test_a_benchmark_line_is_read_back():
    assert parse_line(LINE_TEXT) == {"load": 3.6, "transient": 0.29, "search": 0.18, "batch": 8.2, "draw": 0.076}


def test_the_line_holds_each_unit_cost_once():
    timings = {"model load: source of the dfxtp_2 deck": [3.6], "transient 3 ns, slew 0.01 ns": [0.29],
               "transient 12 ns, slew 1.5 ns": [0.3], "constraint-search transient": [0.18],
               "batch ngspice -b run of one direct-run deck": [8.2],
               "new draw of the loaded mc deck: setseed and reset": [0.076]}
    assert line(timings) == LINE_TEXT
    del timings["constraint-search transient"]
    with pytest.raises(BenchmarkError, match="constraint-search"):
        line(timings)


@pytest.mark.parametrize("text, message", [
    (LINE_TEXT.replace(", draw 0.0760 s", ""), "lacks draw"),
    (LINE_TEXT.replace("search 0.1800 s", "search 0.0000 s"), "not positive"),
    (LINE_TEXT.replace("batch 8.2000 s", "batch 8,2 s"), "unparsed"),
    (LINE_TEXT + ", load 3.6000 s", "twice"),
    (LINE_TEXT.replace("draw", "drew"), "adds drew"),
    ("engine costs: dfxtp_2", "not a benchmark line"),
    ("", "not a benchmark line"),
])
def test_a_missing_or_garbled_benchmark_line_fails(text, message):
    with pytest.raises(BenchmarkError, match=message):
        parse_line(text)
