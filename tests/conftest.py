import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def design():
    from yancap import description
    return description.load(ROOT / "designs" / "dtc8.toml")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Netlists and layouts of the design, built once into a folder of the test session."""
    from yancap.__main__ import build
    out = tmp_path_factory.mktemp("build")
    build(ROOT / "designs" / "dtc8.toml", out)
    return out


@pytest.fixture(scope="session")
def magic_extracted(built, tmp_path_factory):
    """dtc_cell_32 of the session build, extracted with wire resistance as signoff writes it."""
    folder = tmp_path_factory.mktemp("magic")
    command = ["signoff", "extract", str(ROOT / "signoff" / "dtc8.toml"), "dtc_cell_32", "-D", "build=%s" % built,
               "-D", "extracted=", "--to", str(folder), "--out", str(folder / "logs")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "dtc_cell_32.spice"


@pytest.fixture(scope="session")
def extracted(magic_extracted, tmp_path_factory):
    """That extraction with the resistor bodies restored, as make saves it for sign-off."""
    from yancap import bodies
    path = tmp_path_factory.mktemp("extracted") / "dtc_cell_32.spice"
    bodies.write(magic_extracted, path)
    return path


@pytest.fixture(scope="session")
def spread(built, extracted, tmp_path_factory):
    """The spread wells include of dtc_cell_32 over that extraction, and its path."""
    from yancap.wells import spread_cell
    path = tmp_path_factory.mktemp("spread") / "dtc_cell_32.rc_wells.spice"
    return spread_cell(built / "gds" / "dtc_cell_32.gds", extracted, "dtc_cell_32", path), path


def kit_present():
    root = os.environ.get("PDK_ROOT")
    return bool(root) and (Path(root) / "ihp-sg13g2").is_dir()


def cell_inputs(built, cell="dtc_cell_32"):
    return built / "netlist" / (cell + ".spice"), built / "pex" / (cell + ".wells.spice")


def altered(source, target, old, new):
    """A copy of a file with one piece of text replaced; the piece must be there."""
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    return target
