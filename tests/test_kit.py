# ----------------------------------------------------------------------
# test_kit.py  the kit start-up file beside a bench's decks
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
