import json
import os
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import ci_times  # noqa: E402

START = 1_800_000_000


def stamp(path, seconds, text=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + seconds, START + seconds))


def bench_run(folder, started, seconds, post=0):
    stamp(folder / "run.log.cmd", started)
    stamp(folder / "run.log", started + seconds)
    if post:
        stamp(folder / "post.log.cmd", started + seconds)
        stamp(folder / "post.log", started + seconds + post)


def finished_run(folder, seconds):
    stamp(folder / ".signoff", 0)
    stamp(folder / "report.json", seconds, json.dumps({"checks": {"spec": {"seconds": seconds - 5}, "lvs": {"seconds": 40}}}))


@pytest.fixture
def no_birth(monkeypatch):
    monkeypatch.setattr(ci_times, "birth", lambda path: None)


@pytest.mark.parametrize("folder, corner", [
    ("tt", "tt"), ("tt_iamb_0", "tt"), ("tt_iamb_2e-05_sample_10003", "tt"), ("slow_sample_4", "slow"),
    ("tt_mid_below", "tt_mid_below"), ("fast_hot_low_rchigh_iamb_2e-05", "fast_hot_low_rchigh"),
    ("fast_cold_vdd_1.7_temp_-40", "fast_cold"),
])
def test_corner_from_the_folder_name(folder, corner):
    assert ci_times.corner_of(folder) == corner


def test_runs_add_deck_and_post(tmp_path, no_birth):
    spec = tmp_path / "spec"
    bench_run(spec / "ac" / "tt_iamb_0", 10, 30, post=2)
    bench_run(spec / "ac" / "slow_hot_iamb_0", 10, 50)
    bench_run(spec / "eye" / "slow_hot", 0, 120, post=3)
    found = {(bench, corner): seconds for bench, corner, _, seconds, _ in ci_times.runs(spec)}
    assert found == {("ac", "tt"): 32, ("ac", "slow_hot"): 50, ("eye", "slow_hot"): 123}


def test_report_per_configuration_bench_and_corner(tmp_path, no_birth, capsys):
    run = tmp_path / "iritia"
    finished_run(run, 1500)
    for sample in (1, 2, 3):
        bench_run(run / "spec" / "offset" / f"tt_iamb_0_sample_{sample}", 100 + sample, 20)
    bench_run(run / "spec" / "wake" / "slow", 0, 800)
    fault = run / "faults" / "servo_sense_swapped" / "run"
    finished_run(fault, 90)
    bench_run(fault / "spec" / "offset" / "fast_iamb_0", 5, 25)
    ci_times.main([str(run)])
    text = capsys.readouterr().out
    assert "## iritia: 25 min 00 s from start to report" in text
    assert "offset  3     60           20" in text
    assert "wake    1     800          800" in text
    assert "all     4     860          800" in text
    assert "offset  60  -" in text
    assert "### fault servo_sense_swapped: 1 min 30 s from start to report" in text
    assert "include any wait for a free core" in text


def test_unfinished_run_is_said(tmp_path, no_birth, capsys):
    run = tmp_path / "crossings"
    stamp(run / ".signoff", 0)
    bench_run(run / "spec" / "eye" / "slow_hot", 0, 120)
    ci_times.main([str(run)])
    assert "## crossings: unfinished from start to report" in capsys.readouterr().out


def test_log_without_start_fails(tmp_path, no_birth):
    run = tmp_path / "core"
    finished_run(run, 100)
    stamp(run / "spec" / "core_gain" / "tt" / "run.log", 50)
    with pytest.raises(SystemExit, match="start is unknown"):
        ci_times.main([str(run)])


def test_folder_that_is_no_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a signoff run"):
        ci_times.main([str(tmp_path)])


def test_start_from_creation_time_or_command_file(tmp_path):
    log = tmp_path / "run.log"
    stamp(tmp_path / "run.log.cmd", 0)
    log.write_text("")
    start = ci_times.birth(log)
    os.utime(log, ((start or START) + 42,) * 2)
    seconds, waited = ci_times.log_seconds(log)
    assert seconds == pytest.approx(42, abs=0.01)
    assert waited == (start is None)


@pytest.mark.parametrize("first, second", [(700, 90), (90, 700)])
def test_slowest_run_is_named(tmp_path, no_birth, capsys, first, second):
    run = tmp_path / "crossings"
    finished_run(run, 900)
    bench_run(run / "spec" / "loops" / "slow_rclow_ctcode_0.0_iamb_2e-05", 0, first)
    bench_run(run / "spec" / "loops" / "slow_rclow_ctcode_1.0_iamb_2e-05", 0, second)
    ci_times.main([str(run)])
    text = capsys.readouterr().out
    code = 0 if first > second else 1
    assert f"slowest run: loops slow_rclow_ctcode_{code}.0_iamb_2e-05, 11 min 40 s" in text
