import pytest

from kaumix import code8


def folder(tmp_path, values=None, skip=None):
    runs = tmp_path / "spec"
    for k, corner in enumerate(code8.CORNERS):
        for bench, body in (("convert_code8", f"gain_db = {5.0 + k}\nicc_ma = {15.0 + k}\n"),
                            ("p1db_code8", f"op1db_dbm = {-1.0 - k}\ngain_db = {6.0 + k}\n")):
            if (bench, corner) == skip:
                continue
            path = runs / bench / corner
            path.mkdir(parents=True)
            (path / "post.log").write_text((values or {}).get((bench, corner), body))
    return runs


def test_table_puts_each_corner_in_its_column(tmp_path):
    text = code8.table(folder(tmp_path), commit="abc1234")
    line = next(l for l in text.splitlines() if "p1db_code8.op1db_dbm" in l)
    assert line.split(" | ")[2:5] == ["-1", "-2", "-3"]
    line = next(l for l in text.splitlines() if "convert_code8.gain_db" in l)
    assert line.split(" | ")[2:5] == ["5", "6", "7"]
    assert "abc1234" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(code8.Code8Error, match="missing"):
        code8.table(folder(tmp_path, skip=("p1db_code8", "fast_hot")))


def test_garbled_or_failed_post_fails(tmp_path):
    with pytest.raises(code8.Code8Error, match="op1db_dbm"):
        code8.table(folder(tmp_path, values={("p1db_code8", "tt"): "op1db_dbm = nan-ish\ngain_db = 6\n"}))
    with pytest.raises(code8.Code8Error, match="failed"):
        code8.table(folder(tmp_path / "b", values={("convert_code8", "slow_cold"): "Error: convert: no raw\n"}))
