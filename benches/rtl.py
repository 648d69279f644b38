"""qctl's Icarus reset test and its Verilator bench around the model."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?\d+)\s*$")


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer printed as 'name = N' in a simulator's output."""
    values = [int(match.group(2)) for match in map(FIGURE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if values[0] < 0:
        raise BenchError(f"{name} = {values[0]} is negative")
    return values[0]


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def cases(prefix):
    found = sorted(CASES.glob(f"{prefix}_*.txt"))
    if not found:
        raise BenchError(f"no cases {prefix}_*.txt in {CASES}")
    return found


def echo(case, text):
    for line in text.splitlines():
        if not FIGURE.match(line):
            print(f"{case.stem}: {line}")


def reset_test(work):
    build = work / "icarus"
    build.mkdir(parents=True, exist_ok=True)
    binary = build / "reset_tb.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-o", str(binary),
         str(ROOT / "benches" / "rtl" / "reset_tb.sv"), str(ROOT / "rtl" / "qctl.sv")],
        build, build / "compile.log")
    total = 0
    for case in cases("rtl_reset"):
        output = run([tool("vvp"), "-n", str(binary), f"+case={case}"],
                     build, build / f"{case.stem}.log")
        echo(case, output)
        total += figure(output, "unknown_outputs")
    return total


def model_bench(work, model, params):
    if not model.is_file():
        raise BenchError(f"model {model} not found")
    if not params.is_file():
        raise BenchError(f"model parameters {params} not found")
    build = work / "verilator"
    build.mkdir(parents=True, exist_ok=True)
    run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--timescale", "1ps/1fs", "--x-initial", "unique", "--top-module", "bench_tb", "-Mdir", str(build / "obj"), "-j", "2",
         "-o", "bench_tb",
         str(ROOT / "rtl" / "qctl.sv"), str(model), str(ROOT / "benches" / "rtl" / "bench_tb.sv")],
        build, build / "compile.log")
    binary = build / "obj" / "bench_tb"
    total = 0
    measured = 0
    for case in cases("rtl_bench"):
        output = run([str(binary), f"+case={case}", f"+params={params}",
                      "+verilator+rand+reset+2", "+verilator+seed+7"],
                     build, build / f"{case.stem}.log")
        echo(case, output)
        total += figure(output, "failures")
        measured += figure(output, "q_measured")
    if measured == 0:
        raise BenchError("no case measured the model's Q")
    return total


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl").resolve()
    model = Path(os.environ.get("QBPF_MODEL") or ROOT / "model" / "qbpf_model.sv").resolve()
    params = Path(os.environ.get("QBPF_MODEL_PARAMS") or CASES / "qbpf_model_tt.params").resolve()
    try:
        unknown = reset_test(work)
        print(f"unknown_outputs = {unknown}")
        failures = model_bench(work, model, params)
        print(f"failures = {failures}")
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
