from pathlib import Path

import pytest

from aster_pixel import trimmed

ROOT = Path(__file__).resolve().parent.parent


def test_rotation_follows_the_channel_rotation():
    analysis = trimmed.rotation_analysis(ROOT)
    assert [line.split()[0] for line in analysis][-1] == "tran"
    assert analysis[-1].split()[2] == "131u"


@pytest.mark.parametrize("control", ["", "optran 0 0 0 100n 50u 0\n", "tran 1n 1u\noptran 0 0 0 1n 1u 0\n",
                                     "tran 1n 1u\ntran 100n 131u\n"])
def test_rotation_without_its_analysis_fails(tmp_path, control):
    (tmp_path / "benches").mkdir()
    (tmp_path / trimmed.ROTATION).write_text(f"channel\n.control\n{control}.endc\n.end\n")
    with pytest.raises(SystemExit):
        trimmed.rotation_analysis(tmp_path)


def test_rotation_keeps_its_operating_point_option(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / trimmed.ROTATION).write_text("channel\n.control\noptran 0 0 0 100n 50u 0\ntran 100n 131u\n.endc\n.end\n")
    assert trimmed.rotation_analysis(tmp_path) == ["optran 0 0 0 100n 50u 0", "tran 100n 131u"]
