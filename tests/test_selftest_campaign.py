import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import selftest  # noqa: E402

S21 = {"name": "s21", "figure": "sp.s21_db", "min": 11, "unit": "dB", "locked": True}
S11 = {"name": "s11", "figure": "sp.s11_max_db", "max": -8, "unit": "dB", "locked": True}
NF = {"name": "nf", "figure": "noise.nf_db", "max": 5.0, "unit": "dB", "locked": True}
POWER = {"name": "power", "figure": "power.power_mw", "max": 8, "corners": ["tt"], "locked": True}
GAIN = {"name": "function", "figure": "function.gain_db", "min": 11, "locked": True}
ROWS = [S21, S11, NF, POWER, GAIN]
CORNERS = ["tt", "ss_hot", "ff_cold"]


def ok(**figures):
    return {"status": "ok", "message": "", "reasons": [],
            "figures": {name: [value, value] for name, value in figures.items()}}


def good_results():
    values = {"tt": (15.9, -18.0, 2.4, 6.0, 15.9), "ss_hot": (14.8, -21.0, 3.1, 6.5, 14.7),
              "ff_cold": (16.5, -14.5, 1.7, 7.0, 16.4)}
    results = {}
    for corner, (s21, s11, nf, power, gain) in values.items():
        results[("sp", corner)] = ok(s21_db=s21, s11_max_db=s11)
        results[("noise", corner)] = ok(nf_db=nf)
        results[("power", corner)] = ok(power_mw=power)
        results[("function", corner)] = ok(gain_db=gain)
    return results


# summary lines and logs

def test_summary_line_with_ranges_and_a_tail():
    figures, left_out = selftest.parse_summary("s21_db=14.98, wake_time_ns=596.73..611.53, k=1e-3 and 4 more")
    assert figures == {"s21_db": [14.98, 14.98], "wake_time_ns": [596.73, 611.53], "k": [1e-3, 1e-3]}
    assert left_out == 4


def test_summary_line_of_mismatch_samples():
    figures, _ = selftest.parse_summary("reading_none_na=295.39..304.05(sigma 6.12)")
    assert figures == {"reading_none_na": [295.39, 304.05]}


def test_summary_line_with_a_message_has_no_figures():
    figures, left_out = selftest.parse_summary("the command of bench model exited with 1: BenchError: x")
    assert figures is None and left_out == 0


def test_logged_figures_take_every_printed_value(tmp_path):
    (tmp_path / "run.log").write_text("early = 3.5e2 from= 1.2e-07\nearly = 4.9e2\nnoise here\n"
                                      "reading_none_na = 354.4\n")
    (tmp_path / "post.log").write_text("nf_db = 2.0\n")
    assert selftest.log_figures(tmp_path) == {"early": [350.0, 490.0], "reading_none_na": [354.4, 354.4],
                                              "nf_db": [2.0, 2.0]}


def unit_folder(tmp_path, monkeypatch, bench, corner):
    monkeypatch.setattr(selftest, "WORK", tmp_path)
    unit = selftest.Unit("good", selftest.CONFIG, bench, corner)
    folder = unit.folder / "spec" / bench / corner
    folder.mkdir(parents=True)
    return unit, folder


def test_run_whose_summary_disagrees_with_its_logs_is_an_error(tmp_path, monkeypatch):
    unit, folder = unit_folder(tmp_path, monkeypatch, "noise", "tt")
    (folder / "run.log").write_text("nf_db = 2.5\n")
    result = selftest.parse(unit, {"exit": 0}, "noise tt: nf_db=2.4\n")
    assert result["status"] == "error" and "nf_db" in result["message"]
    good = selftest.parse(unit, {"exit": 0}, "noise tt: nf_db=2.5\n")
    assert good["status"] == "ok" and good["figures"] == {"nf_db": [2.5, 2.5]}


def test_bench_that_gives_a_message_keeps_it_as_a_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(selftest, "WORK", tmp_path)
    unit = selftest.Unit("m1_open", selftest.CONFIG, "model", "ss_cold")
    result = selftest.parse(unit, {"exit": 1}, "model ss_cold: the command of bench model exited with 1\n")
    assert result["status"] == "ok" and result["figures"] == {}
    assert result["reasons"] == ["the command of bench model exited with 1"]


def test_crashed_signoff_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(selftest, "WORK", tmp_path)
    unit = selftest.Unit("good", selftest.CONFIG, "sp", "tt")
    assert selftest.parse(unit, {"exit": 2}, "SIGNOFF ERROR: bad key\n")["status"] == "error"


def test_deck_that_holds_back_a_reading_says_why(tmp_path):
    folder = tmp_path / "spec" / "selftest_band" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("selftest_band: level 1 not settled, 400 nA then 410 nA\nother: x\n")
    assert selftest.bench_reasons(tmp_path, "selftest_band") == [
        "selftest_band: level 1 not settled, 400 nA then 410 nA"]


# rows and corners

def test_rows_leave_out_goals_and_sampled_rows():
    limits = {"spec": [dict(S21), {"name": "s21_mismatch", "figure": "sp.s21_db", "min": 11, "samples": 10},
                       {"name": "s21_stretch", "figure": "sp.s21_db", "min": 15, "stretch": True}]}
    config = {"spec": [{"name": "compression", "figure": "function.compression_db", "max": 1},
                       {"name": "mu", "figure": "sp_wide.mu_min", "min": 1}]}
    judged, left_out = selftest.rows(limits, config)
    assert [row["name"] for row in judged] == ["s21", "compression"]
    assert [row["locked"] for row in judged] == [True, False]
    assert [row["name"] for row, _ in left_out] == ["s21_mismatch", "s21_stretch"]


def test_rows_need_the_compression_row_and_a_bound():
    with pytest.raises(selftest.CampaignError, match="compression"):
        selftest.rows({"spec": [dict(S21)]}, {"spec": []})
    with pytest.raises(selftest.CampaignError, match="no bound"):
        selftest.rows({"spec": [{"name": "x", "figure": "sp.x"}]},
                      {"spec": [{"name": "compression", "figure": "function.compression_db", "max": 1}]})


def test_margin_takes_the_nearer_bound():
    row = {"min": 0.95, "max": 1.05}
    assert selftest.margin(row, 1.0, 1.04) == pytest.approx(0.01)
    assert selftest.margin(S21, 10.5, 10.5) < 0


def test_good_design_is_taken_at_every_judged_corner():
    good, unjudged = selftest.good_design(ROWS, CORNERS, good_results())
    assert unjudged == {}
    assert good["s11"] == {"tt": [-18.0, -18.0], "ss_hot": [-21.0, -21.0], "ff_cold": [-14.5, -14.5]}
    assert list(good["power"]) == CORNERS


def test_good_design_without_a_figure_leaves_the_row_unjudged_there():
    results = good_results()
    results[("noise", "ff_cold")] = {"status": "ok", "message": "", "reasons": ["duflna.post: no noise"],
                                     "figures": {}}
    good, unjudged = selftest.good_design(ROWS, CORNERS, results)
    assert unjudged == {("nf", "ff_cold"): "no figure: duflna.post: no noise"}
    assert list(good["nf"]) == ["tt", "ss_hot"]
    assert ("noise", "ff_cold") not in selftest.steps(ROWS, CORNERS, unjudged)
    assert ("sp", "ff_cold") in selftest.steps(ROWS, CORNERS, unjudged)


def test_good_design_whose_run_crashed_stops_the_campaign():
    results = good_results()
    results[("noise", "ff_cold")] = {"status": "error", "message": "signoff sim exited 2", "reasons": [],
                                     "figures": {}}
    with pytest.raises(selftest.CampaignError, match="noise.nf_db at ff_cold"):
        selftest.good_design(ROWS, CORNERS, results)


def test_good_design_that_breaks_a_row_stops_the_campaign():
    results = good_results()
    results[("power", "ff_cold")] = ok(power_mw=8.5)
    with pytest.raises(selftest.CampaignError, match="breaks power at ff_cold"):
        selftest.good_design(ROWS, CORNERS, results)


def test_steps_go_cheapest_first_over_every_corner():
    assert selftest.steps(ROWS, ["ss_hot", "ff_cold"]) == [
        ("noise", "ss_hot"), ("noise", "ff_cold"), ("sp", "ss_hot"), ("sp", "ff_cold"),
        ("power", "ss_hot"), ("power", "ff_cold"), ("function", "ss_hot"), ("function", "ff_cold")]


def test_bench_without_a_place_in_the_order_is_refused():
    row = {"name": "x", "figure": "strong.thin_v_max", "max": 1.98}
    with pytest.raises(selftest.CampaignError, match="strong"):
        selftest.steps([row], ["tt"])


# harm

JUDGED = ["ss_hot", "ff_cold"]


def fake_runs(results):
    ran = []

    def run(unit):
        ran.append((unit.bench, unit.corner))
        return results.get((unit.bench, unit.corner), ok())

    return run, ran


def harmless():
    results = {}
    for corner in JUDGED:
        results[("noise", corner)] = ok(nf_db=3.0)
        results[("sp", corner)] = ok(s21_db=14.0, s11_max_db=-14.0)
        results[("power", corner)] = ok(power_mw=6.0)
        results[("function", corner)] = ok(gain_db=14.0)
    return results


def test_chain_stops_at_the_first_broken_row_but_takes_noise_and_sp():
    results = harmless()
    results[("noise", "ss_hot")] = ok(nf_db=5.5)
    run, ran = fake_runs(results)
    verdicts, skipped = selftest.chain("m1_half", ROWS, JUDGED, run)
    assert ran == [("noise", "ss_hot"), ("noise", "ff_cold"), ("sp", "ss_hot"), ("sp", "ff_cold")]
    assert skipped == [("power", "ss_hot"), ("power", "ff_cold"), ("function", "ss_hot"), ("function", "ff_cold")]
    harmful, first = selftest.harm(verdicts)
    assert harmful == "yes" and first[0]["name"] == "nf" and first[1] == "ss_hot"


def test_chain_stops_within_a_bench_after_noise_and_sp():
    results = harmless()
    results[("power", "ss_hot")] = ok(power_mw=9.0)
    run, ran = fake_runs(results)
    verdicts, skipped = selftest.chain("x", ROWS, JUDGED, run)
    assert ran[-1] == ("power", "ss_hot")
    assert skipped == [("power", "ff_cold"), ("function", "ss_hot"), ("function", "ff_cold")]


def test_chain_of_a_harmless_fault_runs_everything():
    run, ran = fake_runs(harmless())
    verdicts, skipped = selftest.chain("cb_double", ROWS, JUDGED, run)
    assert len(ran) == 8 and skipped == []
    assert selftest.harm(verdicts) == ("no", None)
    assert [verdict[3] for verdict in verdicts] == ["met"] * 10


def test_figure_that_a_bench_holds_back_fails_the_run_not_the_row():
    results = harmless()
    results[("noise", "ss_hot")] = {"status": "ok", "message": "",
                                    "reasons": ["duflna.post: operating point did not converge"], "figures": {}}
    run, ran = fake_runs(results)
    verdicts, skipped = selftest.chain("m1_open", ROWS, JUDGED, run)
    assert verdicts[0][3] == "failed" and "did not converge" in verdicts[0][4]
    assert len(ran) == 8 and skipped == []
    assert selftest.harm(verdicts) == ("failed", None)


def test_crashed_run_fails_and_the_chain_goes_on_to_a_broken_row():
    results = harmless()
    results[("noise", "ss_hot")] = {"status": "error", "message": "signoff sim exited 2", "reasons": [],
                                    "figures": {}}
    results[("function", "ff_cold")] = ok(gain_db=9.0)
    run, ran = fake_runs(results)
    verdicts, skipped = selftest.chain("x", ROWS, JUDGED, run)
    assert len(ran) == 8 and skipped == []
    harmful, first = selftest.harm(verdicts)
    assert harmful == "yes" and first[0]["name"] == "function"
    assert verdicts[0][3] == "failed" and "exited 2" in verdicts[0][4]


# band and readings

def readings(none, low, middle, high, supply):
    return dict(zip(selftest.READINGS + [selftest.SUPPLY], (none, low, middle, high, supply)))


def test_band_is_widened_by_the_tester_accuracy():
    band = selftest.band_of({"reading_none_na": [300.0, 350.0], "idd_none_ua": [3000.0, 3100.0]})
    assert band["reading_none_na"] == pytest.approx((300 - 3 - 1, 350 + 3.5 + 1, 300, 350))
    assert band["idd_none_ua"] == pytest.approx((3000 - 30 - 1, 3100 + 31 + 1, 3000, 3100))


def test_band_takes_corners_and_every_sample():
    corner = ok(**readings(350, 490, 500, 510, 3080))
    samples = {"status": "ok", "message": "", "reasons": [], "figures": {},
               "samples": {"tt_sample_10001": readings(300, 400, 410, 415, 2970),
                           "tt_sample_10002": readings(310, 450, 460, 470, 3000)}}
    values = selftest.band_values([("selftest_band.tt", corner), ("selftest_band.tt.samples2", samples)])
    assert values["reading_2g40_na"] == [500, 410, 460]
    assert values["idd_none_ua"] == [3080, 2970, 3000]


def test_band_with_a_missing_reading_stops_the_campaign():
    corner = ok(reading_none_na=350.0)
    with pytest.raises(selftest.CampaignError, match="reading_2g35_na"):
        selftest.band_values([("selftest_band.tt", corner)])


def test_fault_is_detected_by_the_readings_or_the_supply_alone():
    band = selftest.band_of({name: [100.0, 110.0] for name in selftest.READINGS} | {"idd_none_ua": [3000.0, 3100.0]})
    entry = {"readings": readings(105, 105, 130, 105, 3050)}
    selftest.judge_readings(entry, band)
    assert entry["by_readings"] == ["2.40 GHz"] and not entry["by_supply"] and entry["detected"] == "yes"
    entry = {"readings": readings(105, 105, 105, 105, 2500)}
    selftest.judge_readings(entry, band)
    assert entry["by_readings"] == [] and entry["by_supply"] and entry["detected"] == "yes"
    entry = {"readings": readings(105, 105, 105, 105, 3050)}
    selftest.judge_readings(entry, band)
    assert entry["detected"] == "no"


def test_readings_without_a_level_give_the_reason():
    result = ok(reading_none_na=350.0, idd_none_ua=3000.0)
    result["reasons"] = ["selftest_band: level 1 not settled"]
    values, why = selftest.readings_of(result)
    assert set(values) == {"reading_none_na", "idd_none_ua"} and "2.35 GHz" in why and "not settled" in why
    failed = {"status": "error", "message": "signoff sim exited 2", "reasons": [], "figures": {}}
    assert selftest.readings_of(failed) == (None, "signoff sim exited 2")


# record

def entry(name, kind, harmful, detected, status="run"):
    fault = {"name": name, "kind": kind, "about": f"{name} edit"}
    values = readings(105, 105, 130 if detected else 105, 105, 3050)
    item = {"fault": fault, "verdicts": [], "readings": values if status == "run" else None, "skipped": [],
            "why": "", "harmful": harmful if status == "run" else status, "status": status,
            "detected": ("yes" if detected else "no") if status == "run" else status,
            "by_readings": ["2.40 GHz"] if detected else [], "by_supply": False, "first_broken": None}
    if harmful == "yes":
        item["verdicts"] = [(S21, "ss_hot", [9.0, 9.0], "broken", ""), (NF, "ss_hot", [3.2, 3.2], "met", "")]
        item["first_broken"] = item["verdicts"][0]
        item["skipped"] = [("function", "ss_hot")]
    return item


def test_record_lists_every_fault_and_the_coverage():
    entries = [entry("m1_open", "catastrophic", "yes", True), entry("m2_half", "parametric", "yes", False),
               entry("cb_double", "parametric", "no", False), entry("ld_q_half", "parametric", "", False, "not run")]
    band = selftest.band_of({name: [100.0, 110.0] for name in selftest.READINGS} | {"idd_none_ua": [3000.0, 3100.0]})
    context = {"options": types.SimpleNamespace(samples=30, check_samples=30), "rows": [S21, NF],
               "left_out": [({"name": "s21_stretch"}, "a goal, not a limit")], "full": True,
               "arguments": ["-j", "3"], "commit": "abc1234", "process_corners": ["tt", "ss_27c"],
               "corners": ["ss_hot"], "not_run": ["ld_q_half"], "effort": (40, 0, 3500.0, 3600.0, 1800.0, 3),
               "good": {"s21": {"ss_hot": [14.8, 14.8]}, "nf": {"ss_hot": [3.1, 3.1]}},
               "steps": [("noise", "ss_hot"), ("sp", "ss_hot")]}
    text = selftest.record(context, entries, band, [("tt_sample_10003", ["2.40 GHz"])], [])
    assert "at commit abc1234" in text
    assert "lna_core, lna_bias and lna_test" in text
    for name in ("m1_open", "m2_half", "cb_double", "ld_q_half"):
        assert f"| {name} |" in text
    assert "| harmful, 2 | 1 (50%) | 0 (0%) | 1 (50%) |" in text
    assert "did not run before the time given with --until (ld_q_half)" in text
    assert "40 single-threaded runs of 0.97 h in all" in text
    assert "made 40 of them, using 1.00 h of CPU in 0.50 h on 3 workers" in text
    assert "Good samples rejected: 1 of 30" in text
    assert "- m2_half (m2_half edit), harmful yes (s21@ss_hot)" in text
    assert "Not run:\n- ld_q_half" in text
    assert "30 of its 37" in text and "detect 1 of the 2 harmful faults (50%) and 1 of the 3 faults run" in text
    assert "Not run: function@ss_hot" in text
    assert "| m1_open | catastrophic | 3.20 | 9.00 |" in text


def test_csv_has_a_line_for_every_fault(tmp_path):
    entries = [entry("m1_open", "catastrophic", "yes", True), entry("ld_q_half", "parametric", "", False, "not run")]
    path = tmp_path / "selftest.csv"
    selftest.write_csv(path, entries, [S21, NF], ["ss_hot"])
    lines = path.read_text().splitlines()
    assert len(lines) == 3
    assert lines[1].startswith("m1_open,catastrophic,m1_open edit,run,yes,s21@ss_hot,yes,2.40 GHz,no,")
    assert lines[2].startswith("ld_q_half,parametric,ld_q_half edit,not run,not run,,not run")


def test_readings_with_one_level_missing_are_kept():
    result = ok(**readings(0.005, 0.005, 0.005, 105, 0.9))
    del result["figures"]["reading_2g45_na"]
    result["reasons"] = ["selftest_band: level 3 not settled"]
    values, why = selftest.readings_of(result)
    assert set(values) == set(selftest.READINGS[:3] + [selftest.SUPPLY]) and "2.45 GHz" in why
    band = selftest.band_of({name: [100.0, 110.0] for name in selftest.READINGS} | {"idd_none_ua": [3000.0, 3100.0]})
    entry = {"readings": values}
    selftest.judge_readings(entry, band)
    assert entry["detected"] == "yes" and entry["by_supply"] and len(entry["by_readings"]) == 3
    entry = {"readings": {name: 105.0 for name in selftest.READINGS[:3]} | {"idd_none_ua": 3050.0}}
    selftest.judge_readings(entry, band)
    assert entry["detected"] == "failed"


def test_failed_bench_is_recorded_as_such():
    item = entry("cvcas_open", "catastrophic", "failed", False)
    item["verdicts"] = [(NF, "ss_hot", [3.0, 3.0], "met", ""),
                        (S21, "ss_hot", None, "failed", "no figure: wake: M1 never settles")]
    assert selftest.harmful_text(item) == "bench failed (sp@ss_hot)"
    lines = "\n".join(selftest.coverage([item]))
    assert "1 whose benches failed" in lines
    assert "- cvcas_open: sp@ss_hot for s21 (no figure: wake: M1 never settles)" in lines


def test_functional_figures_are_the_worst_over_the_corners():
    item = entry("x", "parametric", "no", False)
    item["verdicts"] = [(NF, "ss_hot", [3.0, 3.0], "met", ""), (NF, "ff_cold", [2.0, 2.0], "met", ""),
                        (S21, "ss_hot", [12.0, 12.0], "met", ""), (S21, "ff_cold", [14.0, 14.0], "met", "")]
    assert selftest.functional(item, "nf", max) == "3.00" and selftest.functional(item, "s21", min) == "12.00"


def test_message_that_repeats_the_post_step_is_kept_once(tmp_path, monkeypatch):
    unit, folder = unit_folder(tmp_path, monkeypatch, "startup", "ff_cold")
    (folder / "post.log").write_text("duflna.post startup: operating point did not converge directly\n")
    output = ("startup ff_cold: the post of bench startup exited with 1: duflna.post startup: operating point "
              "did not converge directly; see post.log\n")
    result = selftest.parse(unit, {"exit": 1}, output)
    assert result["reasons"] == ["duflna.post startup: operating point did not converge directly"]


def test_saves_of_a_fault_follow_the_rated_nodes():
    text = "* rated nodes\n.save v(out)\n+ v(xdut.tank)\n"
    assert selftest.with_saves(text, ["v(xdut.xdie.xcore.vcas_open_xmslc)"]).splitlines()[-1] == \
        ".save v(xdut.xdie.xcore.vcas_open_xmslc)"
