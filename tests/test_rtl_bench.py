import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rtl  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
RESONATOR = os.path.join(ROOT, "tests", "cases", "resonator_model.sv")


def test_figure_reads_one_line():
    assert rtl.figure("step 1\nfailures = 3\nchecks 9\n", "failures") == 3
    assert rtl.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "failures 3\n",
    "failures = three\n",
    "failures = 3\nfailures = 0\n",
    "failures = -1\n",
])
def test_figure_refuses_missing_or_garbled(text):
    with pytest.raises(rtl.BenchError):
        rtl.figure(text, "failures")


def bench(tmp_path, params_text, model=RESONATOR):
    params = tmp_path / "params.txt"
    if params_text is not None:
        params.write_text(params_text)
    env = dict(os.environ, QBPF_MODEL=str(model), QBPF_MODEL_PARAMS=str(params),
               SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "rtl.py")],
                          env=env, capture_output=True, text=True, timeout=600)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE)}


def test_resonator_q_is_read_and_a_wrong_q_of_fails_either_way(tmp_path):
    result = bench(tmp_path, "f0 = 2.44e9\nq = 40\nq_of_scale = 1\n")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "failures": 0}
    assert re.search(r"Q 40\.0\d from the decay, q_of 40\.00", result.stdout)

    for scale in ("2", "0.5"):
        result = bench(tmp_path, f"f0 = 2.44e9\nq = 40\nq_of_scale = {scale}\n")
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["failures"] > 0
        assert "FAIL" in result.stdout


def test_low_q_resonator(tmp_path):
    result = bench(tmp_path, "f0 = 2.3e9\nq = 7\nq_of_scale = 1\n")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] == 0
    assert re.search(r"Q 7\.0\d from the decay", result.stdout)


@pytest.mark.parametrize("params_text", [None, "f0 = 2.44e9\nq = forty\n"])
def test_missing_or_garbled_parameters_fail(tmp_path, params_text):
    result = bench(tmp_path, params_text)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_model_fails(tmp_path):
    result = bench(tmp_path, "f0 = 2.44e9\nq = 40\nq_of_scale = 1\n", model=tmp_path / "none.sv")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
