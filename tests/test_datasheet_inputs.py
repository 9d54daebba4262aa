import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from twinport.model import ReadCurrent, ReadPath, Wordline, save
from twinport.production import (ProductionError, corners, deck_supply, model_folder, offset_samples, sample_count,
                                 sample_folders, trim_summaries, trim_summary)

ROOT = Path(__file__).resolve().parent.parent

LIMITS = {
    "corner": [{"name": "tt", "vdd": 1.2}, {"name": "ss", "vdd": 1.08}],
    "spec": [
        {"name": "sa_offset_sigma_tt", "figure": "sa_offset.offset_mv", "corners": ["tt"], "samples": 4},
        {"name": "sa_offset_sigma_ss", "figure": "sa_offset.offset_mv", "corners": ["ss"], "samples": 4},
        {"name": "read_snm_mean_tt", "figure": "snm.snm_mv", "corners": ["tt"], "samples": 3},
        {"name": "bl_split_tt", "figure": "trim.split_mv", "corners": ["tt"]},
    ],
}

TRIM_LOG = """\
production trim at ss, 1.08 V, on 1000 model dies, seed 1, march C- on both ports, 8 amplifiers a die
model parameters /runs/spec/model/ss/model_parameters.json
amplifier offset sigma 6.27 mV from 40 sa_offset samples at ss, 1.08 V
code  SAE (ps)  split (mV)  P read fail  P die pass
   0     101.3        0.00    5.000e-01      0.0000
kept code  dies
        1  0
        2  12
        3  950
        4  30
        5  0
        6  0
        7  0
failed, first pass at code 7: 3
failed, no passing code: 5
yield = 99.2 % (992 of 1000)
"""


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_samples(folder, corner, offsets_mv, supply="1.2", skip=()):
    for number, offset in enumerate(offsets_mv, start=1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        if "run.log" not in skip:
            (sample / "run.log").write_text(f"ngspice\noffset_mv = {offset}\nngspice-45 done\n")
        if "run.sp" not in skip:
            (sample / "run.sp").write_text(f"* run at {corner}\n.param vdd={supply}\n.end\n.param vdd={supply}\n")


# decks and samples

def test_deck_supply_takes_the_repeated_parameter():
    assert deck_supply(".param vdd=1.2\n.param settle = 0.3n\n.param vdd=1.2\n") == pytest.approx(1.2)


@pytest.mark.parametrize("text", ["", ".param vdd=1.2\n.param vdd=1.32\n", ".param vdd=high\n", ".param vdd=-1\n"])
def test_garbled_deck_supply_fails(text):
    with pytest.raises(ProductionError):
        deck_supply(text)


def test_corners_and_sample_counts():
    assert corners(LIMITS) == {"tt": 1.2, "ss": 1.08}
    assert sample_count(LIMITS, "sa_offset", "ss") == 4
    assert sample_count(LIMITS, "snm", "tt") == 3
    with pytest.raises(ProductionError):
        sample_count(LIMITS, "snm", "ss")
    with pytest.raises(ProductionError):
        sample_count(LIMITS, "trim", "tt")
    with pytest.raises(ProductionError):
        corners({"corner": []})


def test_sample_folders_in_order(tmp_path):
    write_samples(tmp_path, "tt", range(11))
    write_samples(tmp_path, "ss", range(3))
    assert [folder.name for folder in sample_folders(tmp_path, "tt", 11)][-3:] == [
        "tt_sample_9", "tt_sample_10", "tt_sample_11"]


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "tt", range(4))
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    (tmp_path / "tt_sample_2" / "run.sp").unlink()
    (tmp_path / "tt_sample_2").rmdir()
    with pytest.raises(ProductionError, match=r"\[2\] missing"):
        sample_folders(tmp_path, "tt", 4)


def test_samples_short_or_beyond_the_count_fail(tmp_path):
    write_samples(tmp_path, "tt", range(4))
    with pytest.raises(ProductionError):
        sample_folders(tmp_path, "tt", 5)
    with pytest.raises(ProductionError):
        sample_folders(tmp_path, "tt", 3)


def test_a_missing_corner_or_folder_fails(tmp_path):
    write_samples(tmp_path, "tt", range(4))
    with pytest.raises(ProductionError):
        sample_folders(tmp_path, "ss", 4)
    with pytest.raises(ProductionError):
        sample_folders(tmp_path / "sa_offset", "tt", 4)


def test_offset_samples(tmp_path):
    write_samples(tmp_path, "tt", [1.0, -2.0, 3.5, 0.5])
    offsets, supply = offset_samples(tmp_path, "tt", 4)
    assert offsets == pytest.approx([1e-3, -2e-3, 3.5e-3, 0.5e-3])
    assert supply == pytest.approx(1.2)


@pytest.mark.parametrize("missing", ["run.log", "run.sp"])
def test_a_sample_without_its_file_fails(tmp_path, missing):
    write_samples(tmp_path, "tt", range(4), skip=(missing,))
    with pytest.raises(ProductionError, match="tt_sample_1"):
        offset_samples(tmp_path, "tt", 4)


def test_samples_at_two_supplies_fail(tmp_path):
    write_samples(tmp_path, "tt", range(4))
    (tmp_path / "tt_sample_3" / "run.sp").write_text(".param vdd=1.32\n")
    with pytest.raises(ProductionError):
        offset_samples(tmp_path, "tt", 4)


def test_model_folder_at_the_trim_supply(tmp_path):
    (tmp_path / "model" / "tt_vdd_1.08").mkdir(parents=True)
    (tmp_path / "model" / "ss").mkdir()
    (tmp_path / "model" / "tt").mkdir()
    assert model_folder(tmp_path, "tt", 1.2).name == "tt_vdd_1.08"
    assert model_folder(tmp_path, "ss", 1.08).name == "ss"
    with pytest.raises(ProductionError):
        model_folder(tmp_path, "ff", 1.32)


# production trim logs

def test_trim_summary():
    summary = trim_summary(TRIM_LOG)
    assert (summary.corner, summary.supply, summary.dies, summary.samples) == ("ss", 1.08, 1000, 40)
    assert summary.sigma_v == pytest.approx(6.27e-3)
    assert summary.offset_supply == pytest.approx(1.08)
    assert summary.counts == {1: 0, 2: 12, 3: 950, 4: 30, 5: 0, 6: 0, 7: 0}
    assert (summary.last, summary.never, summary.good) == (3, 5, 992)
    assert summary.yield_pct == pytest.approx(99.2)


@pytest.mark.parametrize("line", ["amplifier offset sigma", "        4  30", "failed, no passing code", "yield ="])
def test_a_trim_log_missing_a_line_fails(line):
    text = "".join(row for row in TRIM_LOG.splitlines(keepends=True) if not row.startswith(line))
    with pytest.raises(ProductionError):
        trim_summary(text)


def test_a_trim_log_that_does_not_add_up_fails():
    with pytest.raises(ProductionError):
        trim_summary(TRIM_LOG.replace("        3  950", "        3  951"))
    with pytest.raises(ProductionError):
        trim_summary(TRIM_LOG.replace("samples at ss,", "samples at tt,"))


def test_trim_logs_of_every_corner(tmp_path):
    (tmp_path / "ss.log").write_text(TRIM_LOG)
    assert list(trim_summaries(tmp_path, ["ss"])) == ["ss"]
    with pytest.raises(ProductionError, match="tt.log"):
        trim_summaries(tmp_path, ["ss", "tt"])
    (tmp_path / "tt.log").write_text(TRIM_LOG)
    with pytest.raises(ProductionError, match="holds the trim at ss"):
        trim_summaries(tmp_path, ["ss", "tt"])


# scripts

def model_parameters(path, supply=1.08):
    bitline = np.linspace(0, supply, 13)
    wordline = np.linspace(0, supply, 5)
    cell = ReadCurrent(bitline, wordline, np.full((5, 13), 40e-6))
    sense = [(20 + 10 * code) * 1e-12 for code in range(8)]
    save(ReadPath(supply, cell, 20e-15, 0.0, Wordline([0.0, 1e-9], [supply, supply]), sense), path)


def limits_file(path):
    lines = []
    for corner in LIMITS["corner"]:
        lines += ["[[corner]]", f'name = "{corner["name"]}"', f'vdd = {corner["vdd"]}', ""]
    for corner in ("tt", "ss"):
        lines += ["[[spec]]", 'figure = "sa_offset.offset_mv"', f'corners = ["{corner}"]', "samples = 20", ""]
    path.write_text("\n".join(lines))


def run_trim(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "production_trim.py"), *map(str, arguments),
                           "--limits", str(tmp_path / "limits.toml"), "--dies", "50"],
                          capture_output=True, text=True, check=False)


def test_production_trim_prints_what_the_table_reads(tmp_path):
    limits_file(tmp_path / "limits.toml")
    (tmp_path / "model" / "tt_vdd_1.08").mkdir(parents=True)
    model_parameters(tmp_path / "model" / "tt_vdd_1.08" / "model_parameters.json")
    write_samples(tmp_path / "sa_offset", "tt", np.linspace(-3, 3, 20), supply="1.2")
    result = run_trim(tmp_path, tmp_path, "--corner", "tt")
    assert result.returncode == 0, result.stderr
    summary = trim_summary(result.stdout)
    assert (summary.corner, summary.supply, summary.offset_supply, summary.samples) == ("tt", 1.08, 1.2, 20)
    assert sum(summary.counts.values()) + summary.last + summary.never == 50


def test_production_trim_fails_on_a_missing_sample_or_parameters(tmp_path):
    limits_file(tmp_path / "limits.toml")
    (tmp_path / "model" / "ss").mkdir(parents=True)
    model_parameters(tmp_path / "model" / "ss" / "model_parameters.json")
    write_samples(tmp_path / "sa_offset", "ss", np.linspace(-3, 3, 19))
    result = run_trim(tmp_path, tmp_path, "--corner", "ss")
    assert result.returncode == 1 and "[20] missing" in result.stderr
    runs = tmp_path / "without_parameters"
    (runs / "model" / "ss").mkdir(parents=True)
    write_samples(runs / "sa_offset", "ss", np.linspace(-3, 3, 20))
    result = run_trim(tmp_path, runs, "--corner", "ss")
    assert result.returncode == 1 and result.stdout == ""


def test_production_trim_refuses_parameters_off_the_trim_supply(tmp_path):
    limits_file(tmp_path / "limits.toml")
    (tmp_path / "model" / "ss").mkdir(parents=True)
    model_parameters(tmp_path / "model" / "ss" / "model_parameters.json", supply=1.2)
    write_samples(tmp_path / "sa_offset", "ss", np.linspace(-3, 3, 20))
    result = run_trim(tmp_path, tmp_path, "--corner", "ss")
    assert result.returncode == 1 and "1.2 V" in result.stderr


def snm_samples(folder, margins):
    for number, margin in enumerate(margins, start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"snm_mv = {margin}\n")


def test_butterfly_of_the_median_sample(tmp_path):
    plots = load_script("datasheet_plots")
    snm_samples(tmp_path, [190.0, 170.0, 185.0, 180.0, 200.0])
    folder, which = plots.snm_run(tmp_path, 5)
    assert folder.name == "tt_sample_3" and "sample 3 of 5" in which


def test_butterfly_prefers_the_die_without_mismatch(tmp_path):
    plots = load_script("datasheet_plots")
    snm_samples(tmp_path, [190.0, 170.0, 185.0])
    (tmp_path / "tt").mkdir()
    folder, which = plots.snm_run(tmp_path, 3)
    assert folder.name == "tt" and "no mismatch" in which


def test_butterfly_with_a_sample_missing_fails(tmp_path):
    plots = load_script("datasheet_plots")
    snm_samples(tmp_path, [190.0, 170.0, 185.0])
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(ProductionError):
        plots.snm_run(tmp_path, 3)
    with pytest.raises(ProductionError):
        plots.snm_run(tmp_path, 4)


def test_trim_table_names_the_supplies_of_the_offsets(tmp_path):
    generator = load_script("datasheet_trim")
    (tmp_path / "ss.log").write_text(TRIM_LOG)
    tt = TRIM_LOG.replace("at ss,", "at tt,").replace("samples at tt, 1.08 V", "samples at tt, 1.2 V")
    (tmp_path / "tt.log").write_text(tt)
    text = generator.table(trim_summaries(tmp_path, ["tt", "ss"]))
    assert text.startswith(".. generated by scripts/datasheet_trim.py")
    assert "     - 0, 12, 950, 30, 0, 0, 0\n     - 8\n     - 99.2\n" in text
    assert "samples at tt ran at the corner's own supply (1.2 V)" in text


def test_trim_table_of_logs_that_differ_fails(tmp_path):
    generator = load_script("datasheet_trim")
    (tmp_path / "ss.log").write_text(TRIM_LOG)
    (tmp_path / "tt.log").write_text(TRIM_LOG.replace("at ss,", "at tt,").replace("40 sa_offset", "39 sa_offset"))
    with pytest.raises(ProductionError):
        generator.table(trim_summaries(tmp_path, ["tt", "ss"]))
