"""The trim-ends characterisation's reading and statistics, on runs written here."""

import csv
import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "runs" / "trim_ends.py"
loader = importlib.util.spec_from_file_location("runs_trim_ends", SOURCE)
trim_ends = importlib.util.module_from_spec(loader)
loader.loader.exec_module(trim_ends)

LSB, BASE = 0.2, 1


def crossing(bench, corner, seed, level):
    """A made-up crossing: each corner its own centre, seeds spread evenly about it."""
    centre = {"ss_cold": 19.0, "ff_cold": 26.0, "ss_hot": 27.5, "ff_hot": 46.0, "tt": 26.3}[corner]
    offset = 0.0 if seed == 0 else ((seed % 7) - 3) * 0.5
    return centre + offset - (0.3 * abs(level) if seed % 2 else 0.0)


def write_runs(path, change=None):
    """Every job of the runner, with crossings from crossing(); change(row) may edit a row."""
    rows = []
    for bench, corner, seed, level in trim_ends.jobs():
        code = crossing(bench, corner, seed, level)
        row = {"bench": bench, "corner": corner, "seed": seed, "level": level,
               "crossing_code": code, "margin_codes": min(code, 127 - code), "valid": 1,
               "lsb_ua": LSB, "base_units": BASE}
        if change:
            row = change(row)
        if row is not None:
            rows.append(row)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, trim_ends.FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_report_gives_each_corner_and_the_spec_figures(tmp_path):
    found, dac = trim_ends.read_rows(write_runs(tmp_path / "runs.csv"))
    assert dac == (LSB, BASE)
    text = trim_ends.report(found, LSB, BASE, "commit 0000000")
    assert "| ss_cold | 19.00 | 4.000 |" in text
    assert 'low_corner = "ss_cold"' in text and 'high_corner = "ff_hot"' in text
    assert "low_crossing_ua = 4.000" in text and "high_crossing_ua = 9.400" in text
    assert "seeds 101 to 130" in text and "commit 0000000" in text
    # the greatest spread over the swing: odd seeds lose 0.3 x 0.5 codes at either end
    assert "level_spread_ua = 0.030" in text


def test_spread_matches_a_hand_count():
    mean, sigma, three = trim_ends.spread([1.0, 2.0, 3.0, 4.0])
    # sample sigma of 1..4 is sqrt(5/3)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx((5 / 3) ** 0.5)
    assert three == pytest.approx(3 * (5 / 3) ** 0.5)


def test_spread_of_one_value_fails():
    with pytest.raises(trim_ends.TrimEndsError, match="too few"):
        trim_ends.spread([3.0])


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_ends_take_least_and_greatest_in_either_order(order):
    figures = {"ss_cold": {"nominal_ua": 4.0, "three_sigma_ua": 2.0},
               "ff_hot": {"nominal_ua": 9.0, "three_sigma_ua": 1.0}}
    ends = {name: figures[name] for name in order}
    assert trim_ends.ends_of(ends) == ("ss_cold", "ff_hot")


@pytest.mark.parametrize("wide, narrow", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_a_wide_spread_makes_the_end_whatever_the_nominal(wide, narrow):
    # the nominal crossing of the narrow corner is lower, but the wide one reaches further
    ends = {narrow: {"nominal_ua": 5.0, "three_sigma_ua": 0.5},
            wide: {"nominal_ua": 5.2, "three_sigma_ua": 2.0}}
    assert trim_ends.ends_of(ends) == (wide, wide)


@pytest.mark.parametrize("worse", [-0.5, 0.5])
def test_level_spread_takes_the_lower_level_of_either_sign(tmp_path, worse):
    def change(row):
        if row["bench"] == "trim_search" and row["seed"] == 104 and row["level"] == worse:
            row["crossing_code"] = crossing("trim_search", "tt", 104, 0.0) - 5.0
        return row
    found, _ = trim_ends.read_rows(write_runs(tmp_path / "runs.csv", change))
    levels = trim_ends.level_spread(found, LSB)
    assert levels["worst_seed"] == 104 and levels["worst"] == pytest.approx(5.0)


def test_invalid_sample_is_left_out_and_named(tmp_path):
    def change(row):
        if row["corner"] == "ss_hot" and row["seed"] == 117:
            row.update(valid=0, crossing_code="", margin_codes="")
        return row
    found, _ = trim_ends.read_rows(write_runs(tmp_path / "runs.csv", change))
    ends = trim_ends.summary(found, LSB, BASE)
    assert ends["ss_hot"]["invalid"] == [117] and ends["ss_hot"]["valid"] == 29
    assert "At ss_hot, seed 117 printed failing figures" in trim_ends.report(found, LSB, BASE, "x")


def test_invalid_nominal_fails(tmp_path):
    def change(row):
        if row["corner"] == "ff_hot" and row["seed"] == 0:
            row.update(valid=0, crossing_code="", margin_codes="")
        return row
    found, _ = trim_ends.read_rows(write_runs(tmp_path / "runs.csv", change))
    with pytest.raises(trim_ends.TrimEndsError, match="nominal trim_search at ff_hot"):
        trim_ends.summary(found, LSB, BASE)


def test_missing_runs_file_fails(tmp_path):
    with pytest.raises(trim_ends.TrimEndsError, match="no runs at"):
        trim_ends.read_rows(tmp_path / "none.csv")


def test_missing_run_fails(tmp_path):
    def change(row):
        return None if row["corner"] == "ff_cold" and row["seed"] == 130 else row
    with pytest.raises(trim_ends.TrimEndsError, match="lacks 1 runs"):
        trim_ends.read_rows(write_runs(tmp_path / "runs.csv", change))


def test_garbled_figure_fails(tmp_path):
    def change(row):
        if row["corner"] == "ss_cold" and row["seed"] == 101:
            row["crossing_code"] = "nan"
        return row
    with pytest.raises(trim_ends.TrimEndsError, match="'nan' is not a finite number"):
        trim_ends.read_rows(write_runs(tmp_path / "runs.csv", change))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("bench,corner,seed\ntrim_search,tt,1\n")
    with pytest.raises(trim_ends.TrimEndsError, match="columns"):
        trim_ends.read_rows(path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(trim_ends.TrimEndsError, match="no sizing at"):
        trim_ends.dac(tmp_path / "none.json")


def test_runs_of_two_dacs_fail(tmp_path):
    def change(row):
        if row["seed"] == 110:
            row["lsb_ua"] = 0.25
        return row
    with pytest.raises(trim_ends.TrimEndsError, match="mixes runs of 2 DACs"):
        trim_ends.read_rows(write_runs(tmp_path / "runs.csv", change))


# progress of a long run

class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def progress(total):
    clock, lines = Clock(), []

    class Out:
        def write(self, text):
            if text.strip():
                lines.append(text.strip())

        def flush(self):
            pass
    return trim_ends.Progress("trim-ends", total, clock=clock, out=Out()), clock, lines


def test_progress_prints_at_most_a_line_every_ten_seconds():
    meter, clock, lines = progress(100)
    for second in (1, 5, 9.99, 10.0, 15, 19.99, 20.0, 21):
        clock.now = second
        meter.step()
    assert len(lines) == 2
    assert lines[0].startswith("trim-ends: 4 of 100 runs done, 0 failed, 10 s spent")
    assert lines[1].startswith("trim-ends: 7 of 100 runs done")


def test_progress_projects_from_the_runs_made_here():
    meter, clock, lines = progress(100)
    for _ in range(50):
        meter.step(reused=True)
    for index in range(10):
        clock.now = 2.0 * (index + 1)
        meter.step(failed=index < 3)
    # 10 runs made in 20 s, 40 left: 80 s
    assert lines[-1] == ("trim-ends: 60 of 100 runs done, 3 failed, 20 s spent, "
                         "about 1 min 20 s left")


def test_progress_without_a_run_made_projects_nothing():
    meter, clock, lines = progress(10)
    clock.now = 30.0
    meter.step(reused=True)
    assert lines == ["trim-ends: 1 of 10 runs done, 0 failed, 30 s spent, "
                     "no time left projected yet"]


def test_progress_at_the_last_run_leaves_none():
    meter, clock, lines = progress(2)
    meter.step()
    clock.now = 3600.0 + 125
    meter.step(failed=True)
    assert lines == ["trim-ends: 2 of 2 runs done, 1 failed, 1 h 02 min spent, none left"]


@pytest.mark.parametrize("seconds, text", [(42, "42 s"), (303, "5 min 03 s"),
                                           (3720, "1 h 02 min"), (-1, "0 s")])
def test_duration(seconds, text):
    assert trim_ends.duration(seconds) == text


def test_pool_keeps_the_task_order_and_steps_once_a_run():
    meter, clock, lines = progress(5)
    results = trim_ends.run_in_pool(abs, [-3, 1, -4, 1, -5], 2, meter,
                                    lambda result: (result > 3, False))
    assert results == [3, 1, 4, 1, 5]
    assert (meter.done, meter.failed) == (5, 2)


# runs listed twice or of no job, failed runs

def test_run_listed_twice_fails(tmp_path):
    path = write_runs(tmp_path / "runs.csv")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(trim_ends.TrimEndsError, match="listed twice"):
        trim_ends.read_rows(path)


def test_run_of_no_job_fails(tmp_path):
    path = write_runs(tmp_path / "runs.csv")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[1].replace("ss_cold", "tt", 1)
                                        .replace(",0,0.0,", ",0,0.75,", 1)]) + "\n")
    with pytest.raises(trim_ends.TrimEndsError, match="runs of no job"):
        trim_ends.read_rows(path)


def test_failed_runs_fail_the_runner(tmp_path, monkeypatch, capsys):
    path = write_runs(tmp_path / "runs.csv")
    monkeypatch.setattr(trim_ends, "CSV_OUT", path)
    monkeypatch.setattr(trim_ends, "MD_OUT", tmp_path / "trim_ends.md")
    monkeypatch.setattr(trim_ends, "ROOT", tmp_path)
    monkeypatch.setattr(trim_ends, "dac", lambda: (LSB, BASE, "second"))
    monkeypatch.setattr(trim_ends, "run_all", lambda *args, **kwargs: ([], 0))
    assert trim_ends.main([]) == 0
    monkeypatch.setattr(trim_ends, "run_all",
                        lambda *args, **kwargs: (["ngspice failed on seed_105"], 0))
    assert trim_ends.main([]) == 1
    assert "1 runs failed" in capsys.readouterr().err


def test_log_with_an_error_line_is_not_reused(tmp_path):
    log = tmp_path / "trim_search.log"
    log.write_text("Error: no such vector t_dm\ncrossing_code = 21.5\nsearch_valid = 1\n")
    assert trim_ends.clean_log(log) is None
    log.write_text("crossing_code = 21.5\nsearch_valid = 1\n")
    assert trim_ends.clean_log(log) == "crossing_code = 21.5\nsearch_valid = 1\n"
