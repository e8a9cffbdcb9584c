import pytest

from kaumix import record


def folder(tmp_path, values=None, skip=None):
    runs = tmp_path / "spec"
    for k, corner in enumerate(record.CORNERS):
        for bench, body in (("convert_code8", f"gain_db = {5.0 + k}\nicc_ma = {15.0 + k}\n"),
                            ("p1db_code8", f"op1db_dbm = {-1.0 - k}\ngain_db = {6.0 + k}\n")):
            if (bench, corner) == skip:
                continue
            path = runs / bench / corner
            path.mkdir(parents=True)
            (path / "post.log").write_text((values or {}).get((bench, corner), body))
    return runs


def test_table_puts_each_corner_in_its_column(tmp_path):
    text = record.table("code8", folder(tmp_path), commit="abc1234")
    line = next(l for l in text.splitlines() if "p1db_code8.op1db_dbm" in l)
    assert line.split(" | ")[2:5] == ["-1", "-2", "-3"]
    line = next(l for l in text.splitlines() if "convert_code8.gain_db" in l)
    assert line.split(" | ")[2:5] == ["5", "6", "7"]
    assert "abc1234" in text


def test_missing_run_or_unknown_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="neither post.log nor command.log"):
        record.table("code8", folder(tmp_path, skip=("p1db_code8", "fast_hot")))
    with pytest.raises(record.RecordError, match="no record"):
        record.table("code9", folder(tmp_path / "b"))


def test_garbled_or_failed_post_fails(tmp_path):
    with pytest.raises(record.RecordError, match="op1db_dbm"):
        record.table("code8", folder(tmp_path, values={("p1db_code8", "tt"): "op1db_dbm = nan-ish\ngain_db = 6\n"}))
    with pytest.raises(record.RecordError, match="failed"):
        record.table("code8", folder(tmp_path / "b", values={("convert_code8", "slow_cold"): "Error: convert: no raw\n"}))


def test_a_command_bench_is_read_from_its_command_log(tmp_path):
    runs = tmp_path / "spec"
    for k, corner in enumerate(record.CORNERS):
        path = runs / "convert_carrier" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"code = 8\nicc_ma = {16.0 + k}\npdc_mw = {50.0 + 2 * k}\n")
    line = next(l for l in record.table("supply_drive", runs).splitlines() if "convert_carrier.icc_ma" in l)
    assert line.split(" | ")[2:5] == ["16", "17", "18"]
    (runs / "convert_carrier" / "tt" / "command.log").write_text("Error: trimmed: ngspice failed on the convert deck\n")
    with pytest.raises(record.RecordError, match="failed"):
        record.table("supply_drive", runs)
