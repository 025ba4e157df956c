import pytest

from sail_sizer import kit

CORNER = '[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'


def specification(path, names, name_of_kit=kit.KIT):
    path.write_text(f'kit = "{name_of_kit}"\n\n' + "\n".join(CORNER.format(name=name) for name in names))
    return path


def test_corners_follow_the_specification():
    assert list(kit.corners())[:2] == ["tt", "ss_hot"]
    assert kit.corners()["ss_hot"] == kit.Corner("ss_hot", "ss", 1.08, 125.0, "wcs", "wcs")


def test_a_changed_specification_is_read_again(tmp_path):
    path = specification(tmp_path / "limits.toml", ["tt"])
    assert list(kit.corners(path)) == ["tt"]
    specification(path, ["tt", "ss_hot"])
    assert list(kit.corners(path)) == ["tt", "ss_hot"]


def test_a_caller_changes_only_its_own_copy(tmp_path):
    path = specification(tmp_path / "limits.toml", ["tt", "ss_hot"])
    kit.corners(path).pop("tt")
    assert list(kit.corners(path)) == ["tt", "ss_hot"]


@pytest.mark.parametrize("text, error", [
    (None, "no specification at"),
    ("kit = [", "limits.toml"),
    ('kit = "nokit"\n', "is for kit 'nokit'"),
    (f'kit = "{kit.KIT}"\n', "names no corner"),
])
def test_a_bad_specification_fails(tmp_path, text, error):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(kit.KitError, match=error):
        kit.corners(path)
