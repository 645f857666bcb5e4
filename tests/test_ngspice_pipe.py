import io
import os
import re
import stat
import sys

import pytest
from support import load_bench

pipe = load_bench("ngspice_pipe")


class Failed(Exception):
    pass


def fake_ngspice(folder, body):
    # stands in for ngspice on PATH; reads commands from stdin as pipe mode does
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def session(folder, monkeypatch):
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    deck = folder / "deck.sp"
    deck.write_text("title\n.end\n")
    return pipe.Session(deck, io.StringIO(), Failed, "done", re.compile(r"^Error"))


def test_reply_ends_at_marker(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, """
for line in sys.stdin:
    if line.startswith("echo "):
        print("value = 1"); print(line.split()[1]); sys.stdout.flush()
""")
    run = session(tmp_path, monkeypatch)
    assert run.send(["op"]) == ["value = 1"]
    run.close()


def test_reply_without_marker_is_bounded_by_lines(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, f"""
first = True
for line in sys.stdin:
    if line.startswith("echo ") and first:
        print(line.split()[1]); sys.stdout.flush(); first = False
    elif line.startswith("echo "):
        for count in range({pipe.REPLY_LINES} + 5):
            print("busy")
        sys.stdout.flush()
""")
    run = session(tmp_path, monkeypatch)
    with pytest.raises(Failed, match="no end marker"):
        run.send(["op"])
    run.close()


def test_ended_ngspice_fails_with_its_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, """
first = True
for line in sys.stdin:
    if line.startswith("echo ") and first:
        print(line.split()[1]); sys.stdout.flush(); first = False
    elif line.startswith("echo "):
        print("Error: singular matrix"); sys.exit(3)
""")
    run = session(tmp_path, monkeypatch)
    with pytest.raises(Failed, match="ended with code 3: Error: singular matrix"):
        run.send(["op"])
    run.close()
