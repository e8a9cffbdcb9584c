import pytest

from kaumix import cicost

LOG = """12.50 0.50 13.10 /c/build/signoff/kaumix/spec/p1db/tt
1.00 0.00 1.00 /c/build/signoff/kaumix/spec/convert/slow_cold
Command exited with non-zero status 1
2.00 1.00 3.10 /c/build/signoff/kaumix/spec/convert/slow_cold
400.00 10.00 420.00 /c/build/signoff/kaumix/spec/model/fast_hot/transistors
100.00 0.00 100.00 /c/build/signoff/kaumix/spec/model/fast_hot
"""


def test_runs_sum_their_simulations_and_keep_the_largest():
    records = cicost.read(LOG)
    assert [round(cpu, 2) for cpu, *_ in records] == [13.0, 1.0, 3.0, 410.0, 100.0]
    assert [failed for *_, failed in records] == [False, False, True, False, False]
    out, worst, run = cicost.table(records)
    assert worst == pytest.approx(410.0) and run == ("model", "fast_hot")
    assert "| model | fast_hot | 2 | 510 | 410 |  |" in out
    assert "| convert | slow_cold | 2 | 4 | 3 | 1 |" in out
    assert "| all | 527 |" in out


def test_the_largest_is_found_whichever_comes_first():
    a, b = "5.0 0.0 5.0 /x/spec/a/tt\n", "7.0 0.0 7.0 /x/spec/b/tt\n"
    assert cicost.table(cicost.read(a + b))[2] == ("b", "tt")
    assert cicost.table(cicost.read(b + a))[2] == ("b", "tt")


def test_over_the_limit_fails(tmp_path, capsys):
    path = tmp_path / "cpu.log"
    path.write_text("901.0 0.0 901.0 /x/spec/wake/tt\n")
    assert cicost.main([str(path)]) == 1
    path.write_text("899.0 0.0 899.0 /x/spec/wake/tt\n")
    assert cicost.main([str(path)]) == 0


def test_garbled_empty_or_missing_log_fails(tmp_path):
    with pytest.raises(cicost.CostError, match="line 2"):
        cicost.read("1.0 0.0 1.0 /x/spec/a/tt\n1.0 zero 1.0 /x/spec/a/tt\n")
    with pytest.raises(cicost.CostError):
        cicost.read("\n")
    assert cicost.main([str(tmp_path / "none.log")]) == 1


def test_a_planted_faults_copy_is_not_added_to_the_run_it_copies():
    main = cicost.run_of("/c/build/signoff/kaumix/spec/standby/tt")
    fault = cicost.run_of("/c/build/signoff/kaumix/faults/header_gate_pullup_on_vccg/run/spec/standby/tt")
    assert main == ("standby", "tt")
    assert fault == ("standby (fault header_gate_pullup_on_vccg)", "tt")
