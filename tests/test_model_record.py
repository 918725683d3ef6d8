# ============================================================================
# test_model_record.py    tests of the model record's reading and picking
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_record  # noqa: E402
from macrosigma import model  # noqa: E402


def bench_log(sndr, scale=1.0):
    parameters = model.LoopParameters.ideal()
    lines = []
    for item in model.fields(model.LoopParameters):
        value = getattr(parameters, item.name)
        if item.name in model.SIZES:
            lines += [f"{item.name}_{index} = {part:.6g}" for index, part in enumerate(value)]
        else:
            lines.append(f"{item.name} = {1e12 if value == float('inf') else value:.6g}")
    lines = [line for line in lines if not line.startswith("threshold_scale")] + [f"threshold_scale = {scale}"]
    for suffix, shift in (("", 0), ("_ideal_thresholds", 1), ("_ideal_offsets", 2), ("_ideal_flash", 3)):
        lines += [f"sndr{suffix}_db = {sndr + shift}", f"dc_error{suffix}_mv = {1 + shift}",
                  f"dc_error{suffix}_input = +0.15"]
    lines.append("run_cpu_s = 50")
    return "\n".join(lines) + "\n"


def write_runs(folder, sndr_by_point):
    for name, sndr in sndr_by_point.items():
        run = folder / "spec" / "model" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(bench_log(sndr, scale=1.0 + sndr / 1000))


def test_point_names():
    assert model_record.point_key("ss_cold_sample_3") == ("ss_cold", 3, "")
    assert model_record.point_key("ss_cold_dc_input_-0.5_vin_cm_0.9") == ("ss_cold", 0, "_dc_input_-0.5_vin_cm_0.9")
    assert model_record.point_key("tt") == ("tt", 0, "")
    with pytest.raises(model_record.RecordError):
        model_record.point_key("nokit_cold")


def test_parameters_read_back_and_missing_ones_fail(tmp_path):
    figures = model_record.read_figures_text(bench_log(80.0, scale=1.25))
    assert model_record.parameters(figures).threshold_scale == 1.25
    del figures["latch_offsets_6"]
    with pytest.raises(model_record.RecordError):
        model_record.parameters(figures)


def test_a_failed_bench_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 80\nmodel bench failed: no flash.txt\n")
    with pytest.raises(model_record.RecordError):
        model_record.read_figures(log)
    log.write_text("nothing printed\n")
    with pytest.raises(model_record.RecordError):
        model_record.read_figures(log)


@pytest.mark.parametrize("order", [(81.0, 79.5), (79.5, 81.0)])
def test_flash_section_takes_the_worst_sample_in_both_orders(tmp_path, order):
    write_runs(tmp_path, {"ss_cold": 90.0, "ss_cold_sample_1": order[0], "ss_cold_sample_2": order[1]})
    worst_seed = 1 if order[0] < order[1] else 2
    whole = {("ss_cold", 0, "_dc_input_0.5_vin_cm_0.9"): {f"model_gap{suffix}_pct": 0.1 for suffix in
                                                          ("", "_ideal_thresholds", "_ideal_offsets", "_ideal_flash")}}
    text = model_record.flash_section(model_record.points(tmp_path, "model"), whole, "abc1234")
    assert f"seed {worst_seed}" in text
    assert "79.50" in text and "81.00" not in text.split("Flash in the model")[1].split("The gap")[0]


def test_flash_section_needs_the_gaps(tmp_path):
    write_runs(tmp_path, {"tt_sample_1": 80.0})
    with pytest.raises(model_record.RecordError):
        model_record.flash_section(model_record.points(tmp_path, "model"), {}, "abc1234")


def test_failed_runs_are_kept_apart_when_asked(tmp_path):
    write_runs(tmp_path, {"tt_sample_1": 80.0, "tt_sample_2": 81.0})
    (tmp_path / "spec" / "model" / "tt_sample_2" / "command.log").write_text("model bench failed: no flash.txt\n")
    with pytest.raises(model_record.RecordError):
        model_record.points(tmp_path, "model")
    failures = {}
    runs = model_record.points(tmp_path, "model", failures)
    assert list(runs) == [("tt", 1, "")] and failures == {("tt", 2, ""): "no flash.txt"}
    text = model_record.corners_section(runs, failures, "abc1234")
    assert "1 (+1 failed)" in text and "no flash.txt" in text
