import subprocess

import pytest

# The end of benches/cell_settle.sp, from the block that picks the slowest device through the prints, run alone
# on given figures.
START = "* SLOWEST DEVICE"
END = ".endc"


def slowest_block(root):
    text = (root / "benches" / "cell_settle.sp").read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        raise AssertionError("benches/cell_settle.sp must hold '%s' and '%s' once each" % (START, END))
    return text[text.index(START):text.index(END)]


def run_ngspice(root, tmp_path, figures):
    lines = ["slowest device of the settle bench", "V1 n1 0 1", "R1 n1 0 1k", ".control", "op"]
    lines += ["let %s = %g" % item for item in figures.items()]
    lines += [slowest_block(root), ".endc", ".end"]
    deck = tmp_path / "slowest.sp"
    deck.write_text("\n".join(lines) + "\n")
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)


def device_figures(taus, settles):
    figures = {}
    for device, (tau, settle) in enumerate(zip(taus, settles), 1):
        figures.update({"tau_m%d_ns" % device: tau, "settle_m%d_ns" % device: settle})
    return figures


def run_block(root, tmp_path, taus, settles):
    result = run_ngspice(root, tmp_path, device_figures(taus, settles))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("tau_max_ns", "settle_max_ns"):
            figures[name.strip()] = float(value)
    failed = any(word in result.stdout + result.stderr for word in ("Error", "not available"))
    if result.returncode != 0 or len(figures) != 2 or failed:
        raise AssertionError("ngspice did not print both figures:\n%s%s" % (result.stdout, result.stderr))
    return figures


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("slowest", [0, 1, 2, 3])
def test_slowest_device_in_either_order(root, tmp_path, order, slowest):
    taus = [90.0, 91.0, 92.0, 93.0][::order]
    settles = [470.0, 471.0, 472.0, 473.0][::order]
    taus[slowest], settles[slowest] = 131.7, 690.0
    figures = run_block(root, tmp_path, taus, settles)
    assert figures == {"tau_max_ns": pytest.approx(131.7), "settle_max_ns": pytest.approx(690.0)}


def test_missing_figure_fails(root, tmp_path):
    with pytest.raises(AssertionError, match="did not print both"):
        run_block(root, tmp_path, [90.0, 91.0, 92.0], [470.0, 471.0, 472.0])


@pytest.mark.parametrize("name, value, message", [
    ("tau_m1_ns", None, "no time constant of M1"),
    ("tau_m4_ns", None, "no time constant of M4"),
    ("settle_m2_ns", None, "no settling time of M2"),
    ("settle_m4_ns", None, "no settling time of M4"),
    ("tau_m3_ns", 0.0, "no time constant of M3"),
    ("settle_m1_ns", -470.0, "no settling time of M1"),
])
def test_deck_stops_on_a_missing_figure(root, tmp_path, name, value, message):
    figures = device_figures([90.0, 91.0, 92.0, 93.0], [470.0, 471.0, 472.0, 473.0])
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    result = run_ngspice(root, tmp_path, figures)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "settle check failed: %s" % message in result.stdout
    assert "tau_max_ns" not in result.stdout
