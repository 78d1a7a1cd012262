"""Committed tree check of CI."""

import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "committed_tree.sh"


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "ci", "GIT_AUTHOR_EMAIL": "ci@localhost",
                        "GIT_COMMITTER_NAME": "ci", "GIT_COMMITTER_EMAIL": "ci@localhost",
                        "HOME": str(folder), "PATH": "/usr/bin:/bin"})


def check(folder):
    result = subprocess.run(["bash", str(SCRIPT)], cwd=folder, capture_output=True, text=True)
    print(result.stdout.strip())
    return result


def committed(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "cell.lef").write_text("MACRO cell\nEND cell\n")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-q", "-m", "views")
    return tmp_path


def test_clean_tree_passes(tmp_path):
    assert check(committed(tmp_path)).returncode == 0


def test_refreshed_view_fails(tmp_path):
    folder = committed(tmp_path)
    (folder / "lef" / "cell.lef").write_text("MACRO cell\n  SIZE 1 BY 1 ;\nEND cell\n")
    result = check(folder)
    assert result.returncode == 1
    assert "lef/cell.lef" in result.stdout


def test_new_file_fails(tmp_path):
    folder = committed(tmp_path)
    (folder / "lef" / "other.lef").write_text("MACRO other\nEND other\n")
    assert check(folder).returncode == 1


def test_folder_outside_a_work_tree_fails(tmp_path):
    result = check(tmp_path)
    assert result.returncode == 2
    assert "cannot read" in result.stdout
