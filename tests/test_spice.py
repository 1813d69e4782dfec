import pytest

from glotch import spice
from glotch.typical import main as typical


def test_read_table_real_and_complex(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e6 0.5 -0.5 2\n 2e6 0.25 0.0 3\n")
    table = spice.read_table(path)
    assert table["v(a)"][0] == 0.5 - 0.5j
    assert list(table["v(b)"]) == [2.0, 3.0]


def test_read_table_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.dat")
    path = tmp_path / "bad.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    path.write_text(" time v(a)\n 0 nope\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_echoed_takes_the_last_value_and_fails_when_absent():
    log = "idd_ma = 1.5\nother = 2\nidd_ma = 2.5\n"
    assert spice.echoed(log, "idd_ma") == 2.5
    with pytest.raises(spice.SimulationError):
        spice.echoed(log, "gain_db")


def test_alter_codes_sets_each_bit():
    lines = spice.alter_codes({"cbank": 5}, 1.8)
    assert lines == ["alter vc0 dc=1.8", "alter vc1 dc=0", "alter vc2 dc=1.8", "alter vc3 dc=0"]
    assert spice.alter_codes({"gain": 16}, 1.0)[4] == "alter vg4 dc=1"
    with pytest.raises(ValueError):
        spice.alter_codes({"cbank": 16}, 1.8)


@pytest.mark.parametrize("args, message", [
    (["--gain", "32", "--notch", "19", "--cbank", "5"], "GAIN=32 is out of range"),
    (["--gain", "24", "--notch", "-1", "--cbank", "5"], "NOTCH=-1 is out of range"),
    (["--gain", "24", "--notch", "19", "--cbank", "16"], "CBANK=16 is out of range"),
    (["--gain", "2x", "--notch", "19", "--cbank", "5"], "not a whole number"),
    (["--gain", "", "--notch", "19", "--cbank", "5"], "not a whole number"),
])
def test_typical_refuses_bad_codes_before_simulating(args, message, monkeypatch):
    def no_simulation(*_):
        raise AssertionError("simulated")
    monkeypatch.setattr(spice, "run", no_simulation)
    with pytest.raises(SystemExit) as stop:
        typical(args)
    assert message in str(stop.value)


def test_context_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.context()


@pytest.mark.parametrize("line", [
    "Warning: redefinition of .subckt notch_core, ignored",
    "Note: Transient op started",
    "doAnalyses: Too many iterations without convergence",
    "Error: no such vector v(outp)",
])
def test_check_log_fails_on_lines_that_void_a_run(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: deck\n" + line + "\nDone\n", "deck.log")


def test_check_log_passes_a_clean_log():
    spice.check_log("Circuit: deck\nNote: Starting dynamic gmin stepping\nTrue gmin stepping completed\n", "deck.log")


def test_post_check_reads_run_log(tmp_path, monkeypatch):
    from glotch import post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        post.log_check()
    (tmp_path / "run.log").write_text("Circuit: deck\nWarning: redefinition of .subckt gm_cell\n")
    with pytest.raises(spice.SimulationError):
        post.log_check()
    (tmp_path / "run.log").write_text("Circuit: deck\n")
    post.log_check()
