import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import oplog  # noqa: E402


def run(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(SystemExit) as stop:
        oplog.main()
        raise SystemExit(0)
    return stop.value.code


def test_a_converged_operating_point_passes(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, "Note: True gmin stepping completed\n") == 0


def test_the_transient_fallback_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, "Note: Transient op started\n") == 1


def test_a_missing_log_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, None) == 1
