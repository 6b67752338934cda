"""Tests of the model testbench"""

import os
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FAULT = os.path.join(ROOT, "tests", "faults", "model_disable_unknown.patch")
TIMEOUT_S = 300


def params_dir(copy):
    """Parameters at tt, from the copy unless ORTHERM_PARAMS_DIR names another folder."""
    folder = os.environ.get("ORTHERM_PARAMS_DIR") or os.path.join(copy, "model", "tt")
    assert os.path.isfile(os.path.join(folder, "ortherm_params.svh")), f"no ortherm_params.svh in {folder}"
    return os.path.abspath(folder)


def copy_model(tmp_path):
    copy = str(tmp_path)
    shutil.copytree(os.path.join(ROOT, "model"), os.path.join(copy, "model"))
    return copy


def run_testbench(copy):
    """Compile and run the testbench in the copy; return vvp's exit code and output."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    os.makedirs(os.path.join(copy, "build", "model"), exist_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", params_dir(copy), "-o", "build/model/tb_ortherm",
         "model/tb_ortherm.sv", "model/ortherm.sv"],
        cwd=copy, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "build/model/tb_ortherm"], cwd=copy,
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    return run.returncode, run.stdout + run.stderr


def test_testbench_passes_on_the_model(tmp_path):
    print("testbench on an unchanged copy of model/")
    code, output = run_testbench(copy_model(tmp_path))
    print(output)
    lines = output.splitlines()
    assert code == 0
    assert not [line for line in lines if line.startswith("FAIL")]
    assert any(line.startswith("PASS reset:") for line in lines)
    assert any(line.startswith("SUMMARY:") and line.endswith(" 0 failed") for line in lines)


def test_reset_check_catches_an_unknown_disable(tmp_path):
    print("testbench on a copy of model/ with the release flag left unknown")
    copy = copy_model(tmp_path)
    with open(FAULT) as patch_file:
        applied = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch_file,
                                 capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, output = run_testbench(copy)
    print(output)
    lines = output.splitlines()
    assert code != 0
    assert any(line.startswith("FAIL reset:") for line in lines)
    assert not [line for line in lines if line.startswith("FAIL") and not line.startswith("FAIL reset:")
                and not line.startswith("FAIL DISABLE known throughout:")]
