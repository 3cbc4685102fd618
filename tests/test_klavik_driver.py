"""Bench loop's driver: a part that fails stops the other part and everything it started."""

import subprocess
import sys
import time
from types import SimpleNamespace

import pytest

from benches import klavik


def test_descendants_reads_the_process_tree(tmp_path):
    for pid, parent in ((10, 1), (11, 10), (12, 11), (13, 1)):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(f"{pid} (name with ) in it) S {parent} 0 0\n")
    assert sorted(klavik.descendants(10, tmp_path)) == [11, 12]
    assert klavik.descendants(13, tmp_path) == []


def test_a_failed_part_stops_the_other_and_its_children(tmp_path, monkeypatch):
    marker = tmp_path / "grandchild.pid"
    slow = (f"import subprocess, sys, time; p = subprocess.Popen([sys.executable, '-c', 'import time; time.sleep(60)']);"
            f" open({str(marker)!r}, 'w').write(str(p.pid)); time.sleep(60)")
    scripts = {"blocks": slow, "chain": "import time, sys; time.sleep(1); sys.exit(3)"}

    real_popen = subprocess.Popen

    def fake_popen(command, **keywords):
        return real_popen([sys.executable, "-c", scripts[command[2]]])

    monkeypatch.setattr(klavik.subprocess, "Popen", fake_popen)
    monkeypatch.setattr(klavik, "POLL_SECONDS", 0.1)
    started = time.time()
    with pytest.raises(SystemExit, match="the chain part failed"):
        klavik.loop(SimpleNamespace(name="tt", folder=tmp_path), None)
    assert time.time() - started < 30
    grandchild = int(marker.read_text())
    time.sleep(0.2)
    stat = klavik.Path(f"/proc/{grandchild}/stat")
    assert not stat.exists() or stat.read_text().rsplit(")", 1)[1].split()[0] == "Z"
