import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import opcheck  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "opcheck"


def test_converged_log_passes():
    assert opcheck.fallbacks((CASES / "converged.log").read_text()) == (0, 2)
    assert opcheck.main(["--log", str(CASES / "converged.log")]) == 0


def test_fallback_fails_with_its_count():
    assert opcheck.fallbacks((CASES / "fallback.log").read_text()) == (1, 2)
    with pytest.raises(SystemExit, match="1 of 2 analyses took ngspice's transient op"):
        opcheck.main(["--log", str(CASES / "fallback.log")])


def test_log_without_analysis_fails():
    with pytest.raises(SystemExit, match="no analysis in the log"):
        opcheck.main(["--log", str(CASES / "no_analysis.log")])


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no log at"):
        opcheck.main(["--log", str(tmp_path / "run.log")])
