"""Lock of the out folder and writing of models.json and report.txt by werom run."""

import json
import os
import signal
import socket
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

from werom import commands
from werom.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEF = str(ROOT / "tests" / "cases" / "rc_tree.spef")
# rc_tree's receivers are not in our Liberty, and a sink without a pin capacitance fails its net
PIN_CAPS = ["--pin-cap", "sg13g2_inv_1/A=2", "--pin-cap", "sg13g2_inv_2/A=2", "--pin-cap", "sg13g2_nand2_1/B=2",
            "--pin-cap", "sg13g2_buf_1/A=2"]


def run(out):
    return main(["run", SPEF, *PIN_CAPS, "--jobs", "1", "--out", str(out)])


def run_id(out):
    return json.loads((out / "models.json").read_text())["run"]["id"]


def dead_pid():
    child = subprocess.Popen(["true"])
    child.wait()
    return child.pid


def write_lock(out, **fields):
    out.mkdir(parents=True, exist_ok=True)
    record = {"run": "20240101T000000Z-1-1", "pid": os.getpid(), "host": socket.gethostname(), "command": "werom run x.spef"}
    record.update(fields)
    (out / "werom.lock").write_text(json.dumps(record) + "\n")


# the lock

def test_live_lock_refuses_the_run(tmp_path, capsys):
    write_lock(tmp_path)
    assert run(tmp_path) == 1
    error = capsys.readouterr().err
    assert f"{tmp_path} is in use by run 20240101T000000Z-1-1 (PID {os.getpid()} on {socket.gethostname()})" in error
    assert "remove" in error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["werom.lock"]


def test_lock_of_a_dead_process_is_taken_over(tmp_path, capsys):
    pid = dead_pid()
    write_lock(tmp_path, pid=pid)
    (tmp_path / f".models.json.{pid}.tmp").write_text('{"run": ')
    assert run(tmp_path) == 0
    assert "took over" in capsys.readouterr().out
    assert sorted(path.name for path in tmp_path.iterdir()) == ["models.json", "report.txt"]


def test_lock_of_a_reused_pid_is_taken_over(tmp_path):
    # our own PID, but recorded with a start time that is not ours
    write_lock(tmp_path, start=1)
    assert run(tmp_path) == 0


def test_lock_of_another_host_is_kept(tmp_path, capsys):
    write_lock(tmp_path, pid=dead_pid(), host="elsewhere")
    assert run(tmp_path) == 1
    assert "on elsewhere" in capsys.readouterr().err
    assert (tmp_path / "werom.lock").exists()


def test_empty_lock_is_refused_while_young_and_taken_over_when_old(tmp_path, capsys):
    lock = tmp_path / "werom.lock"
    lock.write_text("")
    assert run(tmp_path) == 1
    assert "is being taken by another run" in capsys.readouterr().err
    os.utime(lock, (time.time() - 60, time.time() - 60))
    assert run(tmp_path) == 0


def test_lock_is_removed_after_a_failed_run(tmp_path):
    spef = tmp_path / "open.spef"
    spef.write_text(Path(SPEF).read_text().replace("2 n9:4 n9:7 150\n", ""))
    assert main(["run", str(spef), *PIN_CAPS, "--jobs", "1", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "werom.lock").exists()


def test_lock_is_not_removed_when_it_changed_hands(tmp_path):
    lock = commands.OutputLock(tmp_path, {"id": "mine", "command": "werom run"})
    lock.acquire()
    write_lock(tmp_path, run="theirs")
    lock.release()
    assert json.loads((tmp_path / "werom.lock").read_text())["run"] == "theirs"


# writing

def test_writer_failing_halfway_keeps_the_old_file(tmp_path, monkeypatch, capsys):
    assert run(tmp_path) == 0
    old = run_id(tmp_path)
    old_report = (tmp_path / "report.txt").read_text()

    def half_dump(document, handle, **options):
        text = json.dumps(document, **options)
        handle.write(text[: len(text) // 2])
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(json, "dump", half_dump)
    with pytest.raises(OSError):
        run(tmp_path)
    assert run_id(tmp_path) == old
    assert (tmp_path / "report.txt").read_text() == old_report
    assert sorted(path.name for path in tmp_path.iterdir()) == ["models.json", "report.txt"]


# Our own werom run in a child process, made to stop at a given point with a marker file,
# so that the test can kill it there or start a second run beside it.
CHILD = textwrap.dedent("""
    import json, sys, time
    from pathlib import Path
    from werom import commands
    from werom.cli import main

    reached, go = Path(sys.argv[1]), Path(sys.argv[2])

    def wait():
        reached.touch()
        for _ in range(600):
            if go.exists():
                return
            time.sleep(0.05)

    if sys.argv[3] == "reduce":
        real = commands.reduce_net

        def reduce_net(*args, **kwargs):
            wait()
            return real(*args, **kwargs)

        commands.reduce_net = reduce_net
    else:
        def dump(document, handle, **options):
            text = json.dumps(document, **options)
            handle.write(text[: len(text) // 2])
            handle.flush()
            wait()
            handle.write(text[len(text) // 2 :])

        json.dump = dump
    sys.exit(main(sys.argv[4:]))
""")


def start_child(tmp_path, stop, out):
    reached, go = tmp_path / "reached", tmp_path / "go"
    arguments = [sys.executable, "-c", CHILD, str(reached), str(go), stop, "run", SPEF, *PIN_CAPS, "--jobs", "1", "--out", str(out)]
    child = subprocess.Popen(arguments, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for _ in range(600):
        if reached.exists() or child.poll() is not None:
            break
        time.sleep(0.05)
    assert reached.exists(), child.communicate()
    return child, go


def test_kill_while_writing_leaves_the_old_file(tmp_path):
    out = tmp_path / "out"
    assert run(out) == 0
    old = (out / "models.json").read_text()

    child, _ = start_child(tmp_path, "write", out)
    temporary = out / f".models.json.{child.pid}.tmp"
    assert temporary.exists()
    child.send_signal(signal.SIGKILL)
    child.wait()

    # the half-written file is only the temporary one, models.json is the old run's
    assert (out / "models.json").read_text() == old
    with pytest.raises(json.JSONDecodeError):
        json.loads(temporary.read_text())
    assert json.loads((out / "werom.lock").read_text())["pid"] == child.pid

    # the next run takes over the dead run's lock and clears its temporary file
    assert run(out) == 0
    assert run_id(out) != json.loads(old)["run"]["id"]
    assert sorted(path.name for path in out.iterdir()) == ["models.json", "report.txt"]


def test_two_runs_into_one_folder(tmp_path):
    out = tmp_path / "out"
    first, go = start_child(tmp_path, "reduce", out)
    second = subprocess.run([sys.executable, "-m", "werom.cli", "run", SPEF, *PIN_CAPS, "--jobs", "1", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    go.touch()
    stdout, stderr = first.communicate(timeout=120)

    assert second.returncode == 1
    assert f"{out} is in use by run" in second.stderr and f"PID {first.pid}" in second.stderr
    assert first.returncode == 0, stderr
    document = json.loads((out / "models.json").read_text())
    assert document["run"]["id"].split("-")[1] == str(first.pid)
    assert [net["net"] for net in document["nets"]] == ["n1", "n9"]
    assert not (out / "werom.lock").exists()

