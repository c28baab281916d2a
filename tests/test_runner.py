import pytest

from reports import runner

FAKE = """import sys, time
arguments = sys.argv[1:]
if "--corner" in arguments and arguments[arguments.index("--corner") + 1] == "slow":
    time.sleep(5)
print("signoff sim " + " ".join(arguments[1:]))
print("")
if "loop" in arguments:
    print("ngspice done", file=sys.stderr)
    print("row pm, missed", file=sys.stderr)
    sys.exit(1)
"""


@pytest.fixture
def signoff(fake_signoff):
    return fake_signoff(FAKE)


def test_command_names_the_setting_before_the_folder():
    assert runner.command("signoff/giant_swing.toml", "loop", "tt", "build/out", schematic=True, at="gain=1") == [
        "signoff", "sim", "signoff/giant_swing.toml", "loop", "--corner", "tt", "--schematic", "--at", "gain=1",
        "--out", "build/out"]
    assert runner.command("a.toml", "supply", "ff", "out") == ["signoff", "sim", "a.toml", "supply", "--corner", "ff", "--out", "out"]


def test_a_passing_run(signoff):
    simulation = runner.simulate("a.toml", "supply", "tt", "out")
    assert simulation.returncode == 0
    assert simulation.last_line() == "signoff sim a.toml supply --corner tt --out out"
    assert simulation.command[:2] == ["signoff", "sim"]


def test_a_failed_run_is_returned_with_its_last_error_line(signoff):
    simulation = runner.simulate("a.toml", "loop", "tt", "out")
    assert simulation.returncode == 1
    assert simulation.last_line() == "row pm, missed"
    assert simulation.reason() == "row pm, missed"


def test_a_silent_failure_names_its_exit(fake_signoff):
    fake_signoff("import sys\nsys.exit(3)\n")
    simulation = runner.simulate("a.toml", "quiet", "tt", "out")
    assert (simulation.returncode, simulation.last_line(), simulation.reason()) == (3, "", "exit 3 with no output")


def test_a_run_past_its_time_fails(signoff):
    with pytest.raises(runner.RunError, match="stopped after 1 s"):
        runner.simulate("a.toml", "supply", "slow", "out", timeout=1)


def test_signoff_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.RunError, match="signoff did not start"):
        runner.simulate("a.toml", "supply", "tt", "out")
