import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
PACKAGE = Path("rtl/cunal_pkg.sv")
DECODE = Path("rtl/cunal_decode.sv")
LOGIC = Path("rtl/cunal_logic.sv")
COSIM = Path("rtl/cosim/cunal_cosim.sv")
MODEL = Path("tests/logic/fold_model.sv")


class BenchError(Exception):
    pass


# BUILD AND RUN

def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return models


def build(sources, top, target, parameters=(), root=ROOT):
    """Compile with the kit's functional models ahead of the sources, which are relative to root."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(target), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(path) for path in kit_models()] + [str(root / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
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


def patched_copy(tmp_path, case, cases=CASES):
    """Copy of the RTL and the benches with one deliberate test bug from tests/cases applied."""
    patch = cases / f"{case}.patch"
    if not patch.read_text().lower().startswith("deliberate test bug"):
        raise BenchError(f"{patch.name} does not say that it is a deliberate test bug")
    copy = tmp_path / "copy"
    for folder in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")
    return copy


def decode_run(tmp_path, offset=100, quick=False, root=ROOT):
    target = tmp_path / "tb_decode.vvp"
    build([PACKAGE, DECODE, MODEL, BENCHES.relative_to(ROOT) / "tb_decode.sv"], "tb_decode", target,
          [("OFFSET", offset)], root)
    return tally(run(target, ["quick"] if quick else []))


def shot_run(tmp_path, x_rise=0, root=ROOT):
    target = tmp_path / "tb_shot.vvp"
    build([PACKAGE, DECODE, LOGIC, MODEL, BENCHES.relative_to(ROOT) / "tb_shot.sv"], "tb_shot", target,
          [("X_RISE", x_rise)], root)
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
    assert checks > 1500
    assert failures == 0


def test_cosim_wrapper_word(tmp_path):
    target = tmp_path / "tb_cosim.vvp"
    build([PACKAGE, DECODE, LOGIC, COSIM, BENCHES.relative_to(ROOT) / "tb_cosim.sv"], "tb_cosim", target)
    output = run(target)
    assert tally(output) == (9, 0), output
    assert "word = 2437" in output.splitlines()


# DELIBERATE TEST BUGS

def test_swapped_fine_order_fails(tmp_path):
    checks, failures = decode_run(tmp_path, quick=True, root=patched_copy(tmp_path, "swapped_fine_order"))
    assert failures > checks // 2


def test_wrong_expected_word_fails(tmp_path):
    checks, failures = decode_run(tmp_path, quick=True, root=patched_copy(tmp_path, "wrong_expected_word"))
    assert failures > checks // 2


def test_missing_borrow_fails(tmp_path):
    checks, failures = decode_run(tmp_path, quick=True, root=patched_copy(tmp_path, "missing_borrow"))
    assert failures > 0


def test_late_laser_fails(tmp_path):
    checks, failures = shot_run(tmp_path, root=patched_copy(tmp_path, "late_laser"))
    assert failures > 0


def test_shot_end_with_hit_pending_fails(tmp_path):
    checks, failures = shot_run(tmp_path, root=patched_copy(tmp_path, "shot_end_ignores_hit"))
    assert failures > 0


def test_ungated_clock_fails(tmp_path):
    checks, failures = shot_run(tmp_path, root=patched_copy(tmp_path, "clock_never_gated"))
    assert failures > 0


def test_every_case_is_used():
    used = set(re.findall(r'patched_copy\(tmp_path, "(\w+)"\)', Path(__file__).read_text()))
    assert used == {path.stem for path in CASES.glob("*.patch")}


# BENCH PLUMBING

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


def test_patch_that_does_not_apply_fails(tmp_path):
    cases = tmp_path / "cases"
    cases.mkdir()
    text = (CASES / "late_laser.patch").read_text().replace("binary_to_gray(8'(-1))", "binary_to_gray(8'(-3))")
    (cases / "stale.patch").write_text(text)
    (cases / "unmarked.patch").write_text(text.split("\n", 1)[1])
    with pytest.raises(BenchError):
        patched_copy(tmp_path / "first", "stale", cases)
    with pytest.raises(BenchError):
        patched_copy(tmp_path / "second", "unmarked", cases)


# SYNTHESIS

def synthesised(tmp_path):
    """The logic as mk/power.mk synthesises it, into a folder of this test."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH")
    result = subprocess.run(["make", "-s", "-C", str(ROOT), f"POWER_DIR={tmp_path}", f"{tmp_path}/cunal_logic.json"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"synthesis failed:\n{result.stdout}{result.stderr}")
    return json.loads((tmp_path / "cunal_logic.json").read_text())["modules"]["cunal_logic"]


def test_synthesis_counts(tmp_path):
    module = synthesised(tmp_path)
    kinds = Counter(cell["type"] for cell in module["cells"].values())
    flops = {kind: count for kind, count in kinds.items() if re.match(r"sky130_fd_sc_hd__df", kind)}
    assert flops == {"sky130_fd_sc_hd__dfrtp_1": 135, "sky130_fd_sc_hd__dfrtn_1": 8, "sky130_fd_sc_hd__dfstp_1": 4}
    assert kinds["sky130_fd_sc_hd__dlclkp_1"] == 3
    assert kinds["sky130_fd_sc_hd__clkbuf_8"] == 2
    assert sum(kinds.values()) == 703
    assert not any(kind.startswith("$") for kind in kinds)


def test_synthesis_clocks_every_flop_from_its_branch(tmp_path):
    module = synthesised(tmp_path)
    ports = {name: port["bits"] for name, port in module["ports"].items()}
    cells = {cell["attributes"].get("hdlname"): cell for cell in module["cells"].values()}

    # The main gate and the count gate take CLK_BUF and one enable; the replica gate takes HIT, held open.
    main, count, replica = cells["clock_gate"], cells["count_gate"], cells["hit_gate"]
    assert main["connections"]["CLK"] == count["connections"]["CLK"] == ports["CLK_BUF"]
    assert main["connections"]["GATE"] == count["connections"]["GATE"]
    assert replica["connections"]["CLK"] == ports["HIT"]
    ties = {tuple(cell["connections"]["HI"]) for cell in module["cells"].values()
            if cell["type"] == "sky130_fd_sc_hd__conb_1"}
    assert tuple(replica["connections"]["GATE"]) in ties

    # Each gate's output drives its own clkbuf_8 alone, and each buffer one branch.
    for gate, buffer in (("count_gate", "count_buffer"), ("hit_gate", "hit_buffer")):
        assert cells[buffer]["type"] == "sky130_fd_sc_hd__clkbuf_8"
        assert cells[buffer]["connections"]["A"] == cells[gate]["connections"]["GCLK"]
    branches = {"gated": main["connections"]["GCLK"], "count": cells["count_buffer"]["connections"]["X"],
                "capture": cells["hit_buffer"]["connections"]["X"]}

    # A flop behind a clock inverter is counted apart: no count flop may be one.
    inverted = {tuple(cell["connections"]["Y"]): cell["connections"]["A"]
                for cell in module["cells"].values() if cell["type"] == "sky130_fd_sc_hd__clkinv_1"}
    clocks = Counter()
    for cell in module["cells"].values():
        for pin in ("CLK", "CLK_N"):
            if cell["type"].startswith("sky130_fd_sc_hd__df") and pin in cell["connections"]:
                bits = cell["connections"][pin]
                names = [name for name, net in branches.items() if net == bits]
                names += [f"{name}, inverted" for name, net in branches.items() if inverted.get(tuple(bits)) == net]
                clocks[names[0] if len(names) == 1 else "other"] += 1
    # The two counters on the count branch, the two captured counts on HIT's, the rest on the main gate.
    assert clocks == {"gated": 115, "count": 16, "capture": 16}
