import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests/slips"

# SLIPS AND THE TEST FILES THAT MUST CATCH THEM
CATCHERS = {
    "best_fit_nominal_lsb": ("test_measure.py",),
    "dnl_one_output": ("test_measure.py", "test_post_static.py"),
    "endpoint_lsb": ("test_measure.py", "test_post_static.py"),
    "excursion_halved": ("test_measure.py",),
    "excursion_signed": ("test_measure.py",),
    "excursion_window": ("test_measure.py",),
    "inl_one_output": ("test_measure.py", "test_post_static.py"),
    "ramp_full_scale_ioutn": ("test_post_static.py",),
    "sine_one_output": ("test_post_static.py",),
    "tester_code_pointer": ("test_post_static.py",),
    "tester_current_voltage": ("test_post_static.py",),
    "tester_hold_selected": ("test_post_static.py",),
    "tester_idle_current": ("test_tester.py", "test_post_static.py"),
    "unit_seven_mean": ("test_tester.py", "test_post_static.py"),
    "unit_seven_units": ("test_tester.py", "test_post_static.py"),
    "worst_error_signed": ("test_tester.py", "test_post_static.py"),
    "step_worst_settle_as_best": ("test_step.py",),
    "step_swapped_final_values": ("test_step.py",),
    "skew_noise_reset_kept": ("test_model_figures.py",),
    "skew_noise_better_output": ("test_model_figures.py",),
    "agreement_mean": ("test_model_figures.py",),
    "agreement_switching_clock": ("test_model_figures.py",),
    "dem_noise_reset_kept": ("test_model_figures.py",),
    "p99_ioutp_thermal": ("test_post.py",),
    "p99_mean_of_all_elements": ("test_post.py",),
    "unit_sigma_population": ("test_dem.py", "test_post.py"),
    "noise_density_last_lag": ("test_model.py",),
    "glitch_reference_unweighted": ("test_glitch.py",),
    "glitch_turn_on_sign": ("test_glitch.py",),
    "glitch_step_at_edge": ("test_glitch.py",),
    "glitch_signed_worst": ("test_glitch.py",),
    "skew_noise_turn_on_charge_p": ("test_model_figures.py",),
    "delay_last_crossing": ("test_model_bench.py",),
    "noise_worse_on_thermal": ("test_post.py",),
    "delay_spread_turn_on_only": ("test_model_bench.py",),
}

# Slips that their test file is known to miss. They stay listed here and are
# reported as expected failures until a test catches them.
MISSES = {}


def _copy(folder):
    # the model's tests compile the encoder RTL and the model in Icarus
    for name in ("caddis", "tests", "rtl", "model"):
        shutil.copytree(ROOT / name, folder / name,
                        ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    return folder


def _pytest(folder, test_file):
    # The copy's own caddis must be imported, so the repository is kept off the path.
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           f"tests/{test_file}"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=120)


def _cases():
    for patch in sorted(SLIPS.glob("*.patch")):
        for test_file in CATCHERS.get(patch.stem, ("listed nowhere",)):
            marks = []
            if (patch.stem, test_file) in MISSES:
                marks = [pytest.mark.xfail(reason=MISSES[(patch.stem, test_file)], strict=True)]
            yield pytest.param(patch, test_file, id=f"{patch.stem}-{test_file}", marks=marks)


def test_every_slip_has_its_catchers():
    patches = {patch.stem for patch in SLIPS.glob("*.patch")}
    assert patches, "no slip patches found"
    assert patches == set(CATCHERS), f"unlisted {patches - set(CATCHERS)}, no patch {set(CATCHERS) - patches}"
    for patch in SLIPS.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug:"), patch.name


@pytest.mark.parametrize("test_file", sorted({name for names in CATCHERS.values() for name in names}))
def test_unpatched_copy_passes(tmp_path, test_file):
    run = _pytest(_copy(tmp_path), test_file)
    assert run.returncode == 0, run.stdout[-2000:]


@pytest.mark.parametrize("patch, test_file", list(_cases()))
def test_slip_is_caught(tmp_path, patch, test_file):
    assert shutil.which("patch"), "patch is missing"
    assert (ROOT / "tests" / test_file).exists(), f"{patch.stem} has no catcher listed"
    folder = _copy(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(patch)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"{patch.name} does not apply: {applied.stdout}{applied.stderr}"
    run = _pytest(folder, test_file)
    # exit code 1 is a failed test, anything else a broken copy
    assert run.returncode == 1, f"{test_file} did not fail on {patch.name}:\n{run.stdout[-2000:]}"
