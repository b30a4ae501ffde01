"""Cases of the line that names what made a datasheet picture."""

import subprocess

import pytest

from measure import plots
from measure.waveform import MeasureError


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path):
    """A committed tree with a picture and a run folder under build/."""
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "bench@example.com")
    git(tmp_path, "config", "user.name", "bench")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet_glitch.png").write_bytes(b"old picture")
    (tmp_path / "bench.sp").write_text("title\n")
    (tmp_path / ".gitignore").write_text("build/\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    run = tmp_path / "build" / "spec" / "glitch" / "typ"
    run.mkdir(parents=True)
    return tmp_path, run


def head(folder):
    return subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=7", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()


def test_label_names_the_commits_and_no_folder(tree, monkeypatch):
    top, run = tree
    monkeypatch.chdir(top)
    # a picture written earlier in the same datasheet run leaves the tree clean
    (top / "doc" / "datasheet_glitch.png").write_bytes(b"new picture")
    line = plots.made_by_line("CI run of bash .ci/run (signoff run signoff/soaquad.toml)", run, "glitch")
    assert line == (f"run: CI run of bash .ci/run (signoff run signoff/soaquad.toml), commit {head(top)}\n"
                    f"plotted by python3 -m measure.plots glitch, commit {head(top)}")
    assert str(top) not in line and "dirty" not in line


def test_label_refuses_a_changed_tree(tree, monkeypatch):
    top, run = tree
    monkeypatch.chdir(top)
    (top / "bench.sp").write_text("title\n.option reltol=1e-3\n")
    with pytest.raises(MeasureError, match="uncommitted changes"):
        plots.made_by_line("signoff sim signoff/soaquad.toml glitch --corner typ", run, "glitch")


@pytest.mark.parametrize("command", ["signoff sim signoff/soaquad.toml glitch --out /tmp/ci2/soaquad/build",
                                     "/tmp/ci2/run", "CI run (folder /home/ci/soaquad)", "run --out=/data/x"])
def test_label_refuses_a_machine_folder(tree, monkeypatch, command):
    top, run = tree
    monkeypatch.chdir(top)
    with pytest.raises(MeasureError, match="folder of the machine"):
        plots.made_by_line(command, run, "glitch")


def test_label_needs_a_git_tree(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="git rev-parse"):
        plots.made_by_line("signoff sim signoff/soaquad.toml glitch --corner typ", tmp_path, "glitch")
