import fcntl
import os
import threading

import numpy as np
import pytest

from chetrim import spice


def test_read_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "w.txt"
    rows = [[0.0, 1.0, 0.0, 5.0], [1e-9, 2.0, 1e-9, 6.0], [2e-9, 3.0, 2e-9, 7.0]]
    np.savetxt(path, rows)
    data = spice.read_wrdata(path, ["a", "b"])
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["a"] == pytest.approx([1.0, 2.0, 3.0])
    assert data["b"] == pytest.approx([5.0, 6.0, 7.0])


def test_read_wrdata_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", ["a"])
    path = tmp_path / "short.txt"
    np.savetxt(path, [[0.0, 1.0, 0.0]])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a", "b"])


def test_measures_skips_failed():
    log = "tdelay               =  1.234e-10 targ=  2.0e-09 trig=  1.9e-09\nfreq = failed\n"
    found = spice.measures(log)
    assert found["tdelay"] == pytest.approx(1.234e-10)
    assert "freq" not in found


def test_figure_refuses_nan(capsys):
    spice.figure("lock_cycles", 27)
    assert capsys.readouterr().out.strip() == "lock_cycles = 27"
    with pytest.raises(spice.SimulationError):
        spice.figure("lock_cycles", float("nan"))


def test_corner_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_run_fails_on_error(tmp_path):
    deck = "* broken deck\nr1 a 0 1k\n.control\nrun_nothing_here\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_run_reads_a_divider(tmp_path):
    deck = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    text = spice.run(deck, tmp_path, "div")
    assert spice.measures(text)["vb"] == pytest.approx(1.5)


def test_spiceinit_is_copied_whole_and_kept(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    source = kit / spice.KIT / "libs.tech/ngspice"
    source.mkdir(parents=True)
    (source / ".spiceinit").write_text("osdi psp103va.osdi\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    work = tmp_path / "run"
    work.mkdir()
    spice._spiceinit(work)
    assert (work / ".spiceinit").read_text() == "osdi psp103va.osdi\n"
    assert [p.name for p in work.iterdir()] == [".spiceinit"]
    (work / ".spiceinit").write_text("osdi")
    spice._spiceinit(work)
    assert (work / ".spiceinit").read_text() == "osdi psp103va.osdi\n"


def test_klu_goes_below_the_title():
    deck = "* ring drift\n.option method=trap\nv1 a 0 1\n.tran 1p 1n\n.end\n"
    lines = spice.with_solver(deck).splitlines()
    assert lines[:3] == ["* ring drift", ".options klu", ".option method=trap"]


@pytest.mark.parametrize("deck", [
    "* noise\nv1 a 0 dc 0 ac 1\nr1 a 0 1k\n.noise v(a) v1 dec 10 1k 1meg\n.end\n",
    "* noise\nv1 a 0 dc 0 ac 1\n.control\n  noise v(a) v1 dec 10 1k 1meg 1\n.endc\n.end\n",
    "* sparse kept\n.options sparse\nr1 a 0 1k\n.end\n",
])
def test_noise_and_named_solvers_are_left_alone(deck):
    assert spice.with_solver(deck) == deck


def test_a_comment_on_noise_does_not_keep_sparse():
    deck = "* frozen ring\n* input for .noise, which needs one\nr1 a 0 1k\n.end\n"
    assert spice.KLU in spice.with_solver(deck)


def test_run_uses_klu_and_keeps_sparse_for_noise(tmp_path):
    divider = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    text = spice.run(divider, tmp_path, "div")
    assert "Using KLU" in text and "Using SPARSE" not in text
    assert spice.measures(text)["vb"] == pytest.approx(1.5)
    noise = ("* divider noise\nv1 a 0 dc 0 ac 1\nr1 a b 1k\nr2 b 0 3k\n.control\n"
             "noise v(b) v1 dec 5 1k 1meg 1\n.endc\n.end\n")
    text = spice.run(noise, tmp_path, "div_noise")
    assert "Using SPARSE" in text and "Using KLU" not in text


class Batch:
    """A stand-in for one ngspice run that fails on the solvers it is given."""

    def __init__(self, fails_on):
        self.fails_on = fails_on
        self.decks = []

    def __call__(self, deck, workdir, name):
        self.decks.append(deck)
        (workdir / f"{name}.log").write_text("log")
        solver = "klu" if spice.KLU in deck else "sparse"
        if solver in self.fails_on:
            raise spice.SimulationError(f"{name}: no operating point on {solver}")
        return f"ran on {solver}"


CHAIN = "* chain\nr1 a 0 1k\n.tran 1p 1n\n.end\n"


def test_a_deck_that_fails_on_klu_runs_again_on_sparse(tmp_path, monkeypatch):
    batch = Batch({"klu"})
    monkeypatch.setattr(spice, "_batch", batch)
    assert spice.run(CHAIN, tmp_path, "chain") == "ran on sparse"
    assert batch.decks == [spice.with_solver(CHAIN), CHAIN]
    assert (tmp_path / "chain_klu.log").is_file()


def test_a_deck_that_fails_on_both_solvers_fails(tmp_path, monkeypatch):
    batch = Batch({"klu", "sparse"})
    monkeypatch.setattr(spice, "_batch", batch)
    with pytest.raises(spice.SimulationError, match="on sparse"):
        spice.run(CHAIN, tmp_path, "chain")
    assert len(batch.decks) == 2


def test_a_noise_deck_that_fails_is_not_run_again(tmp_path, monkeypatch):
    batch = Batch({"sparse"})
    monkeypatch.setattr(spice, "_batch", batch)
    deck = "* noise\nv1 a 0 dc 0 ac 1\n.noise v(a) v1 dec 10 1k 1meg\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "noise")
    assert batch.decks == [deck]


def test_whole_lines_keep_each_thread_line_apart():
    import io
    import threading

    out = io.StringIO()
    stream = spice.WholeLines(out)
    start = threading.Barrier(4)

    def talk(name):
        start.wait()
        for k in range(300):
            stream.write(f"{name}_{k} = ")
            stream.write(f"{k}")
            stream.write("\n")

    threads = [threading.Thread(target=talk, args=(f"figure{t}",)) for t in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    stream.write("tail without end")
    stream.flush()
    lines = out.getvalue().split("\n")
    assert lines[-1] == "tail without end"
    assert len(lines[:-1]) == 1200
    for line in lines[:-1]:
        name, value = line.split(" = ")
        assert name.endswith(f"_{value}")


NICENESS = "* niceness\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sh level.sh\n.endc\n.end\n"


def niceness_of_run(tmp_path, name):
    work = tmp_path / name
    work.mkdir()
    (work / "level.sh").write_text("nice > level.txt\n")
    spice.run(NICENESS, work, name)
    return int((work / "level.txt").read_text())


def test_runs_go_in_the_background_unless_the_process_is_urgent(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_process_urgent", False)
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    own = os.nice(0)
    assert niceness_of_run(tmp_path, "plain") == min(own + spice.BACKGROUND_NICE, 19)
    spice.set_urgent()
    assert niceness_of_run(tmp_path, "urgent") == own
    with spice.background():
        assert niceness_of_run(tmp_path, "given_way") == min(own + spice.BACKGROUND_NICE, 19)
    assert niceness_of_run(tmp_path, "urgent_again") == own
    spice.set_urgent(False)
    assert niceness_of_run(tmp_path, "plain_again") == min(own + spice.BACKGROUND_NICE, 19)


def test_a_thread_can_make_its_runs_urgent(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_process_urgent", False)
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    own = os.nice(0)
    with spice.urgent():
        assert spice.urgent_now()
        assert niceness_of_run(tmp_path, "kicked") == own
        with spice.background():
            assert not spice.urgent_now()
    assert not spice.urgent_now()
    assert niceness_of_run(tmp_path, "after") == min(own + spice.BACKGROUND_NICE, 19)


def test_slots_hold_one_run_a_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path)
    monkeypatch.setattr(spice, "slot_count", lambda: 3)
    with spice.ngspice_slot(True) as first, spice.ngspice_slot(False) as second:
        assert {first, second} == {0, 1}
        with spice.ngspice_slot(True) as third:
            assert third == 2
    with spice.ngspice_slot(False) as again:
        assert again == 0


def test_a_free_slot_goes_to_the_waiting_urgent_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path)
    monkeypatch.setattr(spice, "slot_count", lambda: 1)
    order = []
    urgent_waits = threading.Event()

    def take(urgent):
        with spice.ngspice_slot(urgent):
            order.append("urgent" if urgent else "background")

    with spice.ngspice_slot(False):
        background = threading.Thread(target=take, args=(False,))
        urgent = threading.Thread(target=take, args=(True,))
        urgent.start()
        for _ in range(100):
            if spice.urgent_run_waiting():
                urgent_waits.set()
                break
            threading.Event().wait(spice.SLOT_POLL_S / 4)
        background.start()
        threading.Event().wait(3 * spice.SLOT_POLL_S)
    urgent.join(10)
    background.join(10)
    assert urgent_waits.is_set()
    assert order == ["urgent", "background"]
    assert not spice.urgent_run_waiting()


def test_whole_lines_keep_a_thread_lines_back():
    import io
    import threading

    out = io.StringIO()
    stream = spice.WholeLines(out)
    kept = []

    def talk():
        with stream.kept(kept):
            stream.write("late = 1\n")
            stream.write("partial")
            stream.flush()
        stream.write("after = 2\n")

    thread = threading.Thread(target=talk)
    thread.start()
    thread.join()
    stream.write("first = 0\n")
    assert kept == ["late = 1\n", "partial"]
    assert out.getvalue() == "after = 2\nfirst = 0\n"


def test_raw_point_reads_the_first_or_the_last_point(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "Values:\n0\t0.0\n\t0.25\n1\t1e-9\n\t1.5\n")
    assert spice.raw_point(path) == [("time", "time", 0.0), ("v(a)", "voltage", 0.25)]
    assert spice.raw_point(path, last=True)[1] == ("v(a)", "voltage", 1.5)
    path.write_text("Title: t\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n")
    with pytest.raises(spice.SimulationError):
        spice.raw_point(path)
    with pytest.raises(spice.SimulationError):
        spice.raw_point(tmp_path / "none.raw")
