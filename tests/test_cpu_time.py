import sys

import pytest

import cpu_time


def test_writes_the_children_cpu_and_keeps_the_status(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    spin = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass\nraise SystemExit(3)"
    assert cpu_time.main([sys.executable, "-c", spin]) == 3
    seconds = float((tmp_path / "cpu_seconds.txt").read_text())
    assert 0.25 < seconds < 3.0


def test_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cpu_time.main([sys.executable, "-c", "pass"]) == 2


def test_without_command_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cpu_time.main([]) == 2
