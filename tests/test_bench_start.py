import re
import shutil
import subprocess

import pytest

from conftest import ROOT, altered

SIGNOFF = ROOT / "signoff" / "dtc8.toml"
CELL = "dtc_cell_32"
SLOW_NODES = ["n0", "n1", "n2", "n3", "n4", "g1", "g2", "g3", "g4", "body1", "body2", "body3", "body4",
              "ring1", "ring2", "ring3", "ring4"]
SETTLED_LIMIT_V = 0.002         # cell_settled in signoff/dtc8.toml


# DECK TEXT
def parameters(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.split(None, 1)[1]):
                values[name] = value
    return values


def seconds(value):
    match = re.fullmatch(r"([0-9.]+)([pn]?)", value)
    assert match, value
    return float(match.group(1)) * {"": 1, "n": 1e-9, "p": 1e-12}[match.group(2)]


@pytest.mark.parametrize("deck", ["stress_cell.sp", "twotone.sp"])
def test_every_slow_net_has_its_start(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert re.findall(r"^\.ic v\(xdut\.(\w+)\)=\{start_(\w+)\}$", text, re.M) == [(node, node) for node in SLOW_NODES]
    assert sorted(name[len("start_"):] for name in parameters(text) if name.startswith("start_")) == sorted(SLOW_NODES)
    loops = [loop.split() for loop in re.findall(r"^foreach node (.*)$", text, re.M)]
    start_loops = [loop for loop in loops if any(node.startswith(("body", "ring")) for node in loop)]
    assert len(start_loops) == 3 and all(loop == SLOW_NODES for loop in start_loops)


@pytest.mark.parametrize("deck, period", [("stress_cell.sp", 0.5e-9), ("twotone.sp", 20e-9)])
def test_probe_window_holds_whole_periods_before_the_windows(deck, period):
    values = parameters((ROOT / "benches" / deck).read_text())
    probe = seconds(values["probe_to"]) - seconds(values["probe_from"])
    assert probe / period == pytest.approx(round(probe / period)) and probe >= period
    assert seconds(values["t_ramp"]) <= seconds(values["probe_from"])
    assert seconds(values["t_stop"]) - 2 * seconds(values["t_window"]) >= seconds(values["probe_to"])


# SIGN-OFF RUNS ON A COPY
@pytest.fixture(scope="session")
def signoff_build(built, extracted, spread, tmp_path_factory):
    """The session build in the shape that signoff reads, with the extraction and its spread wells."""
    folder = tmp_path_factory.mktemp("signoff_build")
    for name in ("gds", "netlist", "signoff"):
        (folder / name).symlink_to(built / name)
    (folder / "pex" / "extracted").mkdir(parents=True)
    shutil.copyfile(extracted, folder / "pex" / "extracted" / (CELL + ".spice"))
    shutil.copyfile(spread[1], folder / "pex" / (CELL + ".rc_wells.spice"))
    return folder


def with_deck(built, signoff_build, folder, deck, old, new):
    """A build folder beside the session's, whose benches hold one deck with one edit."""
    folder.mkdir()
    for entry in signoff_build.iterdir():
        (folder / entry.name).symlink_to(entry)
    (folder / "benches").mkdir()
    altered(built / "benches" / deck, folder / "benches" / deck, old, new)
    return folder


def sim(build, bench, corner, out):
    command = ["signoff", "sim", str(SIGNOFF), bench, "--corner", corner, "-j", "1", "-D", "build=%s" % build,
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr, out / "spec" / bench / corner


# Without the nodesets of the wells, the ON point at ss_cold has every body near -9 V (second review of
# the benches' cost, doc/benches.md), and the wells check of the deck must stop the run there.
def test_cv_without_the_well_nodesets_finds_the_false_point(built, signoff_build, tmp_path):
    build = with_deck(built, signoff_build, tmp_path / "build", "cell_cv.sp",
                      ".nodeset v(xdut.body1)=0 v(xdut.body2)=0 v(xdut.body3)=0 v(xdut.body4)=0\n"
                      ".nodeset v(xdut.ring1)={vdd} v(xdut.ring2)={vdd} v(xdut.ring3)={vdd} v(xdut.ring4)={vdd}\n", "")
    output, run = sim(build, "cell_cv", "ss_cold", tmp_path / "out")
    log = (run / "run.log").read_text()
    assert "wells check passed: off" in log
    body = re.search(r"wells check failed: on, body of well 1 at (-?[0-9.]+) V", log)
    assert body and float(body.group(1)) < -5, output
    assert "c_on_ff" not in log.split("wells check failed")[1]


def test_stress_start_50_mv_off_fails_the_settling_row(built, signoff_build, tmp_path):
    build = with_deck(built, signoff_build, tmp_path / "build", "stress_cell.sp",
                      "  let start = dc_level - shift\n", "  let start = dc_level - shift + 0.05\n")
    output, run = sim(build, "stress_cell", "tt", tmp_path / "out")
    assert re.search(r"start of ring1: .* start 3\.3[0-9]* V", (run / "run.log").read_text()), output
    post = (run / "post.log").read_text()
    settle = float(re.search(r"^settle_delta_v = (\S+)$", post, re.M).group(1))
    assert settle > SETTLED_LIMIT_V, post
    assert re.search(r"row cell_settled, missed", output), output
