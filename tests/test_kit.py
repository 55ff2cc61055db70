# ----------------------------------------------------------------------
# test_kit.py  kit start-up file and the deck runner
# ----------------------------------------------------------------------
import pytest

from jiastride.kit import SPICEINIT, kit_spiceinit


def test_copies_and_pins_threads(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / SPICEINIT
    kit.parent.mkdir(parents=True)
    kit.write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    work = tmp_path / "work"
    work.mkdir()
    text = kit_spiceinit(work).read_text()
    assert text.startswith("set ngbehavior=hsa\n")
    assert text.rstrip().endswith("set num_threads=1")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        kit_spiceinit(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FileNotFoundError):
        kit_spiceinit(tmp_path)


def test_fill_template(tmp_path):
    from jiastride.kit import fill_template
    template = tmp_path / "deck.sp"
    template.write_text(".param a = @a@\n.tran 1p @stop@\n")
    assert fill_template(template, {"a": "2", "stop": "5n"}, ValueError) == ".param a = 2\n.tran 1p 5n\n"
    with pytest.raises(ValueError):
        fill_template(template, {"a": "2"}, ValueError)
    with pytest.raises(FileNotFoundError):
        fill_template(tmp_path / "missing.sp", {}, ValueError)


def test_background_runs_at_lowest_priority():
    from jiastride.kit import ngspice_command
    assert ngspice_command("loop.sp") == ["ngspice", "-b", "loop.sp"]
    assert ngspice_command("loop.sp", background=True) == ["nice", "-n", "19", "ngspice", "-b", "loop.sp"]


# ----------------------------------------------------------------------
# Decks side by side
# ----------------------------------------------------------------------

RC_DECK = """* rc
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 0.1n 20n
.control
run
{end}
.endc
.end
"""


def shell(deck, background=False):
    """Stand-in for ngspice: the deck is a shell script, told its slot."""
    return ["sh", deck, "background" if background else "foreground"]


def scripts(folder, bodies):
    decks = []
    for name, body in bodies.items():
        deck = folder / f"{name}.sp"
        deck.write_text(body + "\n")
        decks.append((deck, folder))
    return decks


def test_runs_every_ngspice_deck_once(tmp_path):
    import shutil
    from jiastride.kit import run_decks
    if shutil.which("ngspice") is None or shutil.which("nice") is None:
        pytest.fail("ngspice and nice are needed")
    decks = []
    for index in range(3):
        deck = tmp_path / f"rc{index}.sp"
        deck.write_text(RC_DECK.format(end=f"echo deck {index} done\nquit 0"))
        decks.append((deck, tmp_path))
    seconds = run_decks(decks, 2)
    assert len(seconds) == 3 and all(value >= 0 for value in seconds)
    for index in range(3):
        assert f"deck {index} done" in (tmp_path / f"rc{index}.log").read_text()


def test_first_slot_in_the_foreground(tmp_path, monkeypatch):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    decks = scripts(tmp_path, {name: 'echo "$1"' for name in ("a", "b", "c")})
    kit.run_decks(decks, 2)
    assert (tmp_path / "a.log").read_text() == "foreground\n"
    assert (tmp_path / "b.log").read_text() == "background\n"
    assert (tmp_path / "c.log").read_text() in ("foreground\n", "background\n")
    kit.run_decks(decks, 1)
    assert all((tmp_path / f"{name}.log").read_text() == "foreground\n" for name in "abc")
    kit.run_decks(decks, 2, background=False)
    assert all((tmp_path / f"{name}.log").read_text() == "foreground\n" for name in "abc")


def test_wall_times_follow_the_input_order(tmp_path, monkeypatch, capsys):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    decks = scripts(tmp_path, {
        "slow": "while [ ! -e quick.done ]; do sleep 0.05; done; sleep 3",
        "quick": "touch quick.done",
    })
    slow, quick = kit.run_decks(decks, 2)
    printed = capsys.readouterr().out
    assert printed.index("quick.sp") < printed.index("slow.sp")
    assert slow > quick + 1


def test_failed_deck_raises(tmp_path, monkeypatch):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    good = scripts(tmp_path, {"good": "echo fine"})
    for body in ("exit 3", "echo 'Error: no such device'", "echo 'error in the netlist'",
                 "echo 'Timestep too small; time = 1e-9'", "echo 'simulation(s) aborted'"):
        with pytest.raises(ValueError):
            kit.run_decks(good + scripts(tmp_path, {"bad": body}), 2, ValueError)
    with pytest.raises(ValueError):
        kit.run_decks(scripts(tmp_path, {"bad": "exit 1"}) + good, 1, ValueError)
    with pytest.raises(ValueError):
        kit.run_decks([(tmp_path / "missing.sp", tmp_path)], 1, ValueError)
    assert kit.run_decks(good, 1, ValueError)[0] >= 0


def test_slots_below_one_fail(tmp_path, monkeypatch):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    good = scripts(tmp_path, {"good": "echo fine"})
    for slots in (0, -1):
        with pytest.raises(ValueError):
            kit.run_decks(good, slots, ValueError)


STAT_TEXT = "cpu  100 5 20 600 10 0 5 0 0 0\ncpu0 50 2 10 300 5 0 2 0 0 0\n"


def test_cpu_times_known_answer():
    from jiastride import kit
    assert kit.cpu_times(STAT_TEXT) == (610, 740)


def test_cpu_times_garbled_fails():
    from jiastride import kit
    for text in ("", "cpu0 1 2 3 4 5 6\n", "cpu  1 2 x 4 5 6\n", "cpu  1 2 3\n",
                 "cpu  1 2 3 -4 5 6\n"):
        with pytest.raises(ValueError):
            kit.cpu_times(text)


def test_idle_cores_in_order_only():
    from jiastride import kit
    assert kit.idle_cores((600, 1000), (700, 1400), 8) == pytest.approx(2.0)
    assert kit.idle_cores((600, 1000), (1000, 1400), 8) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        kit.idle_cores((700, 1400), (600, 1000), 8)
    with pytest.raises(ValueError):
        kit.idle_cores((600, 1000), (1100, 1400), 8)


def fake_stat(monkeypatch, tmp_path, idle_share):
    """A /proc/stat whose cores stand idle_share idle, advancing at each reading."""
    from jiastride import kit
    state = {"reading": 0}
    path = tmp_path / "stat"

    class Stat:
        def read_text(self):
            state["reading"] += 1
            total = 1000 * state["reading"]
            idle = int(idle_share * total)
            return f"cpu  {total - idle} 0 0 {idle} 0 0 0 0 0 0\n"

    monkeypatch.setattr(kit, "STAT", Stat())
    monkeypatch.setattr(kit, "IDLE_WINDOW", 1.5)
    monkeypatch.setattr(kit.os, "cpu_count", lambda: 8)
    return path


def test_idle_machine_takes_a_deck_beside(tmp_path, monkeypatch):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    fake_stat(monkeypatch, tmp_path, 0.5)
    decks = scripts(tmp_path, {
        "a": 'echo "$1"; while [ ! -e b.done ]; do sleep 0.05; done',
        "b": 'echo "$1" > b.done; echo "$1"',
    })
    kit.run_decks(decks, 2, when_idle=True)
    assert (tmp_path / "b.log").read_text() == "background\n"


def test_busy_machine_runs_one_at_a_time(tmp_path, monkeypatch):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    fake_stat(monkeypatch, tmp_path, 0.1)
    decks = scripts(tmp_path, {
        "a": 'echo "$1"; sleep 3; touch a.done',
        "b": 'echo "$1"; [ -e a.done ] && echo after',
    })
    kit.run_decks(decks, 2, when_idle=True)
    assert (tmp_path / "b.log").read_text() == "foreground\nafter\n"


def test_unread_stat_runs_one_at_a_time(tmp_path, monkeypatch, capsys):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    monkeypatch.setattr(kit, "STAT", tmp_path / "no_stat")
    decks = scripts(tmp_path, {
        "a": 'echo "$1"; sleep 2; touch a.done',
        "b": 'echo "$1"; [ -e a.done ] && echo after',
    })
    kit.run_decks(decks, 2, when_idle=True)
    assert (tmp_path / "b.log").read_text() == "foreground\nafter\n"
    assert "/proc/stat unread" in capsys.readouterr().out


def test_run_deck_reads_the_wave_and_its_stop(tmp_path, monkeypatch):
    from jiastride import kit
    monkeypatch.setattr(kit, "ngspice_command", shell)
    wave = "printf 'time v(a)\\n0 0\\n1e-9 1\\n2e-9 0\\n' > one_wave.txt"
    scripts(tmp_path, {"one": wave})
    read, wall = kit.run_deck(tmp_path, "one.sp", ValueError, 2e-9)
    assert list(read["a"]) == [0, 1, 0] and wall >= 0
    with pytest.raises(ValueError):
        kit.run_deck(tmp_path, "one.sp", ValueError, 3e-9)
    scripts(tmp_path, {"two": wave.replace("one_", "two_") + "; echo 'Error: no such vector'"})
    with pytest.raises(ValueError):
        kit.run_deck(tmp_path, "two.sp", ValueError, 2e-9)
