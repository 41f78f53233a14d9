# ------------------------------------------------------------------------------
# conftest.py   shared paths and fixtures
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAPS = CASES / "maps"
SIZING = MAPS / "sizing.toml"
TABLES = ROOT / "build" / "gmid"
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="session")
def leaf_dir(tmp_path_factory):
    """Leaves of the test maps, drawn once by Magic."""
    if not shutil.which("magic"):
        pytest.fail("magic is not installed, so no leaf can be drawn")
    out = tmp_path_factory.mktemp("leaf")
    result = kahsettle("--sizing", str(SIZING), "leaves", str(MAPS / "small.tiles"),
                       str(MAPS / "caps4.tiles"), str(MAPS / "pmos.tiles"),
                       str(MAPS / "uneven_rows.tiles"), "--out", str(out))
    assert result.returncode == 0, result.stderr
    return out


def kahsettle(*args):
    return subprocess.run([sys.executable, "-m", "kahsettle", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="session")
def tables():
    """The table set that make tables builds before the tests."""
    from kahsettle import gmid

    names = [f"{gmid.table_name(name, corner_name, w)}.npz" for name, w in gmid.TABLE_SET
             for corner_name in gmid.CORNERS]
    names += [f"switch_{corner_name}.npz" for corner_name in gmid.CORNERS]
    missing = [name for name in names if not (TABLES / name).is_file()]
    if missing:
        pytest.fail(f"{TABLES} lacks {', '.join(missing)}; run make tables first")
    return TABLES


def listed_miss(name, raises, pending=PENDING):
    """xfail mark of a failing case that the pending list holds as kahsettle:miss:NAME."""
    key = f"kahsettle:miss:{name}"
    for line in pending.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            if len(words) < 2:
                raise ValueError(f"{pending}: {key} gives no reason")
            return pytest.mark.xfail(raises=raises, strict=False, reason=f"{key} {words[1].strip()}")
    raise ValueError(f"{pending} lists no {key}")
