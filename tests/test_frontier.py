import re
from pathlib import Path

import pytest

from yancap.analysis import frontier

CASES = Path(__file__).parent / "cases" / "frontier"
BUILT = CASES / "c2_cu250.txt"


def lines():
    return BUILT.read_text().splitlines()


def written(tmp_path, text_lines, name="figures.txt"):
    path = tmp_path / name
    path.write_text("\n".join(text_lines) + "\n")
    return path


def with_cv(text_lines, corner, **fields):
    """The lines with the cell_cv line of one corner given other fields."""
    out = []
    for line in text_lines:
        if line.startswith("cell_cv %s " % corner):
            head, _, _ = line.partition(": ")
            values = {"c_on_ff": 200.0, "q_on": 12.0, "c_off_ff": 70.0, "q_off": 25.0, "ratio": 2.8}
            values.update(fields)
            line = head + ": " + ", ".join("%s=%s" % pair for pair in values.items())
        out.append(line)
    return out


# READING
def test_reads_the_chosen_cell():
    point = frontier.read_figures(BUILT, "c2")
    assert point.ratio() == (pytest.approx(2.6338), "ff_hot")
    assert point.q_on() == (pytest.approx(12.995), "ss_hot")
    assert point.rows["cell_vgd"] == (pytest.approx(2.91069), "ff_hot", True)
    assert point.rows["cell_forward"][1] == "tt"
    assert point.tau_ns() == (pytest.approx(131.14), "ss_cold")


def test_hand_margins_and_bank_range():
    point = frontier.read_figures(BUILT, "c2")
    ratio_margin, q_margin = point.margins()
    # 2.6338 / 2.75 - 1 and 12.995 / 13.5 - 1
    assert ratio_margin == pytest.approx(-0.042255, abs=1e-5)
    assert q_margin == pytest.approx(-0.037407, abs=1e-5)
    # 255 / 32 of the cell at tt: 56.564 fF and 155.43 fF
    low, high = point.bank_range_pf()
    assert low == pytest.approx(0.450744, abs=1e-5)
    assert high == pytest.approx(1.238583, abs=1e-5)


@pytest.mark.parametrize("slower", ["tt", "ff_hot"])
def test_slowest_settling_in_either_corner(tmp_path, slower):
    text = [re.sub(r"tau_max_ns=[0-9.]+", "tau_max_ns=150.0", line) if line.startswith("cell_settle %s " % slower)
            else line for line in lines()]
    assert frontier.read_figures(written(tmp_path, text)).tau_ns() == (pytest.approx(150.0), slower)


@pytest.mark.parametrize("worse", ["tt", "ff_cold"])
def test_worst_ratio_and_q_in_either_corner(tmp_path, worse):
    text = with_cv(lines(), worse, ratio=2.1, q_on=5.0)
    point = frontier.read_figures(written(tmp_path, text))
    assert point.ratio() == (pytest.approx(2.1), worse)
    assert point.q_on() == (pytest.approx(5.0), worse)


def test_missed_row_is_read_as_missed(tmp_path):
    text = [line.replace("row cell_vgd, met: 2.91069", "row cell_vgd, missed: 3.01") for line in lines()]
    point = frontier.read_figures(written(tmp_path, text))
    assert point.rows["cell_vgd"] == (pytest.approx(3.01), "ff_hot", False)
    assert "missed: cell_vgd" in frontier.table([point])[2]


def test_row_of_one_corner_is_read(tmp_path):
    text = [line.split(";")[0] if line.startswith("row cell_reverse") else line for line in lines()]
    assert frontier.read_figures(written(tmp_path, text)).rows["cell_reverse"][0] == pytest.approx(6.61935)


# BEST POINT
def points_with_margins(tmp_path, pairs):
    points = []
    for index, (ratio, q_on) in enumerate(pairs):
        text = lines()
        for corner in frontier.CORNERS:
            text = with_cv(text, corner, ratio=ratio, q_on=q_on)
        points.append(frontier.read_figures(written(tmp_path, text, "p%d.txt" % index), "p%d" % index))
    return points


@pytest.mark.parametrize("order", [1, -1])
def test_best_point_has_the_largest_smaller_margin_in_either_order(tmp_path, order):
    # margins (ratio, Q): p0 (+5.5%, -25.9%), p1 (-7.3%, -3.7%), p2 (-16.4%, +11.1%)
    points = points_with_margins(tmp_path, [(2.9, 10.0), (2.55, 13.0), (2.3, 15.0)])[::order]
    assert frontier.best_point(points).name == "p1"


def test_plot_is_written(tmp_path):
    points = points_with_margins(tmp_path, [(2.9, 10.0), (2.55, 13.0)])
    svg = tmp_path / "frontier.svg"
    assert frontier.main([str(tmp_path / "p0.txt"), str(tmp_path / "p1.txt"), "--plot", str(svg)]) == 0
    text = svg.read_text()
    assert text.count("<circle") == 2 and "Written by python -m yancap.analysis.frontier" in text


@pytest.mark.parametrize("order", [1, -1])
def test_plot_names_the_corners_found(tmp_path, order):
    first = with_cv(with_cv(lines(), "ff_cold", ratio=2.1), "tt", q_on=5.0)
    second = with_cv(with_cv(lines(), "ss_cold", ratio=2.2), "ff_hot", q_on=6.0)
    paths = [written(tmp_path, first, "p0.txt"), written(tmp_path, second, "p1.txt")][::order]
    svg = tmp_path / "frontier.svg"
    assert frontier.main([str(path) for path in paths] + ["--plot", str(svg)]) == 0
    text = svg.read_text()
    assert "worst ratio C_on/C_off at 2 GHz (ff_cold, ss_cold)" in text
    assert "worst Q ON at 2 GHz (ff_hot, tt)" in text


def test_plot_of_the_chosen_cell_names_its_corners(tmp_path):
    svg = tmp_path / "frontier.svg"
    assert frontier.main([str(BUILT), "--plot", str(svg)]) == 0
    text = svg.read_text()
    assert "C_off at 2 GHz (ff_hot)" in text and "Q ON at 2 GHz (ss_hot)" in text


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("change, message", [
    (lambda text: [line for line in text if not line.startswith("cell_cv ss_hot")], "no corner ss_hot"),
    (lambda text: text + [text[0]], "cell_cv corner tt twice"),
    (lambda text: text + [text[5].replace("2.18773", "2.5")], "stress row cell_vds twice"),
    (lambda text: [text[5].replace("2.18773", "2.5")] + text, "stress row cell_vds twice"),
    (lambda text: [line.replace("q_on=12.995", "q_on=nine") for line in text], "not a number"),
    (lambda text: [line.replace("q_on=12.995", "q_on=nan") for line in text], "not a finite number"),
    (lambda text: [line.replace("ratio=2.8529", "ratyo=2.8529") for line in text], "gives no ratio"),
    (lambda text: [line for line in text if not line.startswith("cell_settle ss_cold")], "cell_settle has no corner"),
    (lambda text: [line.replace("tau_max_ns=131.14", "tau_max_ns=slow") for line in text], "not a number"),
    (lambda text: [line for line in text if not line.startswith("row cell_settled")], "no stress row cell_settled"),
    (lambda text: text + ["row cell_vgd, waived: 2.7 V"], "unparsed row line"),
    (lambda text: text + ["Traceback (most recent call last):"], "unparsed line"),
    (lambda text: text + [text[0].replace("cell_cv tt", "cell_cv typical")], "outside the five"),
])
def test_garbled_figures_fail(tmp_path, change, message):
    with pytest.raises(frontier.FrontierError, match=message):
        frontier.read_figures(written(tmp_path, change(lines())))


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert frontier.main([str(tmp_path / "absent.txt")]) == 2
    assert "cannot read" in capsys.readouterr().err
