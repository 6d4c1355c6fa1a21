import os
import time
from pathlib import Path

import pytest

from uxmal_drift import DriftError, spice, tools


def stand_in(folder, name, body):
    """An executable called `name` in `folder` that runs the shell lines of `body`."""
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


@pytest.fixture
def bin_dir(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return folder


@pytest.mark.parametrize("tool", sorted(tools.GUARD_SECONDS))
def test_a_tool_that_never_exits_fails_within_its_guard(tool, tmp_path, bin_dir, monkeypatch):
    stand_in(bin_dir, tool, "echo started\nsleep 600\n")
    monkeypatch.setitem(tools.GUARD_SECONDS, tool, 1)
    log = tmp_path / f"{tool}.log"

    start = time.monotonic()
    with pytest.raises(DriftError, match=rf"^nand3_1 tt: {tool} did not finish within its hang guard of 1 s "
                                         rf"and was stopped \(log {log}\)$"):
        tools.run([tool], tmp_path, log, "nand3_1 tt")
    assert time.monotonic() - start < 1 + 10
    assert "started" in log.read_text() and "stopped by its hang guard after 1 s" in log.read_text()


def test_a_tool_inside_its_guard_gives_its_output_and_status(tmp_path, bin_dir, monkeypatch):
    stand_in(bin_dir, "sta", "echo out\necho err >&2\nsleep 0.2\nexit 3\n")
    monkeypatch.setitem(tools.GUARD_SECONDS, "sta", 5)
    result = tools.run(["sta"], tmp_path, tmp_path / "sta.log", "ring tt")
    assert (result.returncode, result.stdout, result.stderr) == (3, "out\n", "err\n")
    assert (tmp_path / "sta.log").read_text() == "out\nerr\n"
    merged = tools.run(["sta"], tmp_path, tmp_path / "merged.log", "ring tt", merge=True)
    assert merged.stdout == "out\nerr\n" and merged.stderr == ""


def test_a_tool_without_a_guard_or_not_on_path_fails(tmp_path, bin_dir, monkeypatch):
    stand_in(bin_dir, "nokit-tool", "exit 0\n")
    with pytest.raises(DriftError, match="nokit-tool has no hang guard"):
        tools.run(["nokit-tool"], tmp_path, tmp_path / "x.log", "job")
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(DriftError, match="^job: ngspice not found on PATH$"):
        tools.run(["ngspice", "-b", "x.sp"], tmp_path, tmp_path / "x.log", "job")


def test_an_ngspice_run_that_never_ends_fails_with_its_deck_named(tmp_path, bin_dir, monkeypatch):
    stand_in(bin_dir, "ngspice", "sleep 600\n")
    monkeypatch.setitem(tools.GUARD_SECONDS, "ngspice", 1)
    with pytest.raises(DriftError, match=r"pincap\.sp: ngspice did not finish within its hang guard of 1 s.*pincap\.log"):
        spice.run("* nokit\n.end\n", tmp_path / "run", name="pincap")


def test_a_run_stopped_from_outside_stops_its_tool(tmp_path, bin_dir, monkeypatch):
    stand_in(bin_dir, "magic", "echo $$ > magic.pid\nsleep 600\n")
    monkeypatch.setitem(tools.GUARD_SECONDS, "magic", 600)

    def interrupt(*args, **kwargs):
        for _ in range(100):
            if (tmp_path / "magic.pid").is_file() and (tmp_path / "magic.pid").read_text().strip():
                break
            time.sleep(0.05)
        raise KeyboardInterrupt

    monkeypatch.setattr(tools.subprocess.Popen, "communicate", interrupt)
    with pytest.raises(KeyboardInterrupt):
        tools.run(["magic"], tmp_path, tmp_path / "magic.log", "nand3_1")
    pid = int((tmp_path / "magic.pid").read_text())
    assert not Path(f"/proc/{pid}").exists() or Path(f"/proc/{pid}/stat").read_text().split()[2] == "Z"
