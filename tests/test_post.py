import pytest

from gibbous import post, psrr


def test_prints_each_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["post"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.run("test", lambda folder: {"first_ns": 1.5, "folder_chars": len(folder)})
    assert capsys.readouterr().out.splitlines() == ["first_ns = 1.5", f"folder_chars = {len(str(tmp_path))}"]


def test_missing_input_exits_with_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["post"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.run("psrr", psrr.psrr_figures)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("psrr: ")


def test_unknown_argument_exits_with_failure(monkeypatch):
    monkeypatch.setattr("sys.argv", ["post", "extra"])
    with pytest.raises(SystemExit) as stop:
        post.run("test", lambda folder: {"figure": 1.0})
    assert stop.value.code == 1
