"""Tests of the stamp on generated figures and results files (scripts/stamp.py)."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import stamp  # noqa: E402


def git(folder, *args):
    return subprocess.run(["git", "-C", str(folder), "-c", "user.name=Davrin", "-c", "user.email=davrin@localhost",
                           *args], check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repository(tmp_path):
    folder = tmp_path / "repository"
    (folder / "doc").mkdir(parents=True)
    (folder / "bench.sp").write_text("* bench\n")
    (folder / "doc" / "records.rst").write_text("Long records\n")
    (folder / "doc" / "datasheet.rst").write_text("Davrin datasheet\n")
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "first")
    return folder


def test_a_clean_tree_names_its_commit(repository):
    commit = git(repository, "rev-parse", "--short=7", "HEAD")
    assert stamp.stamp(repository) == f"made at {commit}"


def test_a_modified_file_marks_the_tree(repository):
    commit = git(repository, "rev-parse", "--short=7", "HEAD")
    (repository / "bench.sp").write_text("* bench, changed\n")
    assert stamp.stamp(repository) == f"made at {commit}, tree modified"


def test_a_new_commit_is_named(repository):
    first = git(repository, "rev-parse", "--short=7", "HEAD")
    (repository / "bench.sp").write_text("* bench, changed\n")
    git(repository, "commit", "-q", "-am", "second")
    second = git(repository, "rev-parse", "--short=7", "HEAD")
    assert second != first
    assert stamp.stamp(repository) == f"made at {second}"


def test_an_untracked_file_marks_the_tree(repository):
    (repository / "extra.sp").write_text("* extra\n")
    assert stamp.stamp(repository).endswith(", tree modified")


def test_a_staged_change_marks_the_tree(repository):
    (repository / "bench.sp").write_text("* bench, staged\n")
    git(repository, "add", "bench.sp")
    assert stamp.stamp(repository).endswith(", tree modified")


def test_the_generated_files_alone_leave_the_tree_clean(repository):
    commit = git(repository, "rev-parse", "--short=7", "HEAD")
    (repository / "doc" / "records.rst").write_text("Long records, again\n")
    (repository / "doc" / "datasheet_psrr.png").write_bytes(b"\x89PNG")
    (repository / "doc" / "datasheet_psrr.rst").write_text("From signoff sim\n")
    assert stamp.stamp(repository) == f"made at {commit}"
    # the hand-written datasheet is not a generated file
    (repository / "doc" / "datasheet.rst").write_text("Davrin datasheet, edited\n")
    assert stamp.stamp(repository) == f"made at {commit}, tree modified"


def test_a_folder_that_is_no_repository_fails(tmp_path):
    folder = tmp_path / "plain"
    folder.mkdir()
    with pytest.raises(stamp.StampError):
        stamp.stamp(folder)


def test_a_folder_inside_a_repository_fails(repository):
    with pytest.raises(stamp.StampError):
        stamp.stamp(repository / "doc")


def test_a_repository_with_no_commit_fails(tmp_path):
    folder = tmp_path / "empty"
    folder.mkdir()
    git(folder, "init", "-q")
    with pytest.raises(stamp.StampError):
        stamp.stamp(folder)


def test_the_picture_keeps_its_pixels_above_a_footer(tmp_path):
    import matplotlib.image

    image = np.zeros((60, 400, 3))
    image[:, :200, 0] = 1.0
    image[10:20, :, 2] = 1.0
    source, target = tmp_path / "source.png", tmp_path / "target.png"
    matplotlib.image.imsave(source, image)
    stamp.footer_picture(source, target, "made at 1a2b3c4, tree modified")
    result = matplotlib.image.imread(target)[:, :, :3]
    band = round(stamp.FOOTER_INCH * 100)
    assert result.shape == (60 + band, 400, 3)
    assert np.array_equal(result[:60], matplotlib.image.imread(source)[:, :, :3])
    footer = result[60:]
    assert footer.min() < 0.8, "no text in the footer"
    assert np.all(footer[:, :100] == 1.0), "the text is right-aligned"
