import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "logic"
PACKAGE = ROOT / "rtl" / "cunal_pkg.sv"
DECODE = ROOT / "rtl" / "cunal_decode.sv"
LOGIC = ROOT / "rtl" / "cunal_logic.sv"
MODEL = BENCHES / "fold_model.sv"


class BenchError(Exception):
    pass


# BUILD AND RUN

def build(sources, top, target, defines=(), parameters=()):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top]
    command += [f"-D{name}" for name in defines]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"(?im)^.*\berror\b", result.stderr):
        raise BenchError(f"build of {top} failed:\n{result.stdout}{result.stderr}")


def run(target, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(target), *[f"+{arg}" for arg in plusargs]],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"{target.name} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def tally(output):
    """Checks and failures printed by a bench; a bench that stopped early has neither."""
    checks = re.findall(r"(?m)^checks = (\d+)$", output)
    failures = re.findall(r"(?m)^failures = (\d+)$", output)
    if len(checks) != 1 or len(failures) != 1:
        raise BenchError(f"bench printed no single tally:\n{output[-2000:]}")
    return int(checks[0]), int(failures[0])


def mutant(source, target, old, new, reason):
    text = source.read_text()
    if text.count(old) != 1:
        raise BenchError(f"the text to change is not in {source.name} exactly once: {old}")
    target.write_text(f"// Deliberate test bug: {reason}.\n" + text.replace(old, new))
    return target


def decode_run(tmp_path, decode=DECODE, defines=(), offset=100, quick=False):
    target = tmp_path / "tb_decode.vvp"
    build([PACKAGE, decode, MODEL, BENCHES / "tb_decode.sv"], "tb_decode", target, defines, [("OFFSET", offset)])
    return tally(run(target, ["quick"] if quick else []))


def shot_run(tmp_path, logic=LOGIC, x_rise=0):
    target = tmp_path / "tb_shot.vvp"
    build([PACKAGE, DECODE, logic, MODEL, BENCHES / "tb_shot.sv"], "tb_shot", target, parameters=[("X_RISE", x_rise)])
    return tally(run(target))


# KNOWN ANSWERS

@pytest.mark.parametrize("offset", [100, -300])
def test_decode_known_answers(tmp_path, offset):
    checks, failures = decode_run(tmp_path, offset=offset)
    assert checks > 200000
    assert failures == 0


@pytest.mark.parametrize("x_rise", [0, 5, 11])
def test_shot_sequence(tmp_path, x_rise):
    checks, failures = shot_run(tmp_path, x_rise=x_rise)
    assert checks > 1300
    assert failures == 0


# GARBLED CASES

def test_swapped_fine_order_fails(tmp_path):
    checks, failures = decode_run(tmp_path, defines=["SWAP_ARBF"], quick=True)
    assert failures > checks // 2


def test_wrong_expected_value_fails(tmp_path):
    checks, failures = decode_run(tmp_path, defines=["WRONG_EXPECT"], quick=True)
    assert failures > 0


def test_missing_borrow_fails(tmp_path):
    broken = mutant(DECODE, tmp_path / "cunal_decode.sv",
                    "period_held + {{3{period_step[4]}}, period_step}",
                    "period_held + {3'b0, period_step[4] ? 5'd0 : period_step}",
                    "the borrow into the period is dropped")
    checks, failures = decode_run(tmp_path, decode=broken, quick=True)
    assert failures > 0


def test_late_laser_fails(tmp_path):
    broken = mutant(LOGIC, tmp_path / "cunal_logic.sv",
                    "BEFORE_FIRE    = binary_to_gray(8'(-1))",
                    "BEFORE_FIRE    = binary_to_gray(8'(0))",
                    "LASER rises one edge late")
    checks, failures = shot_run(tmp_path, logic=broken)
    assert failures > 0


def test_tally_rejects_truncated_output():
    with pytest.raises(BenchError):
        tally("checks = 12\n")
    with pytest.raises(BenchError):
        tally("")
    with pytest.raises(BenchError):
        tally("checks = 12\nfailures = 0\nchecks = 3\nfailures = 0\n")
    assert tally("checks = 12\nfailures = 3\n") == (12, 3)


def test_build_error_is_reported(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire x = ; endmodule\n")
    with pytest.raises(BenchError):
        build([broken], "broken", tmp_path / "broken.vvp")


# SYNTHESIS AND WRAPPER

def test_logic_synthesises():
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH")
    sources = " ".join(str(path) for path in (PACKAGE, DECODE, LOGIC))
    result = subprocess.run(["yosys", "-p", f"read_slang {sources}; synth -top cunal_logic; stat"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    statistics = result.stdout.split("Printing statistics")[-1]
    flops = sum(int(count) for count in re.findall(r"(?m)^\s+(\d+)\s+\$_DFFE?_\w+$", statistics))
    assert flops > 100


def test_cosim_wrapper_builds(tmp_path):
    build([PACKAGE, DECODE, LOGIC, ROOT / "rtl" / "cosim" / "cunal_cosim.sv"], "cunal_cosim", tmp_path / "cunal_cosim.vvp")
