import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def copy_tree(tmp_path):
    for folder in ("rtl", "tests/logic", "benches", "model"):
        source = ROOT / folder
        if source.exists():
            shutil.copytree(source, tmp_path / folder)
    return tmp_path


def run_bench(root, mode):
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(root / "out")
    return subprocess.run(["bash", str(root / "benches" / "logic_sim.sh"), mode], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=600)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return int(found[0])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_reset_clean(tmp_path):
    result = run_bench(copy_tree(tmp_path), "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_reset_counts_one_unknown_output(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "rtl" / "wiltap_ctrl.sv", "assign strobe_en = gate_open && !lor_held;",
         "assign strobe_en = 1'bx;")
    result = run_bench(root, "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 1


def test_reset_counts_two_unknown_outputs(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "rtl" / "wiltap_ctrl.sv", "assign strobe_en = gate_open && !lor_held;",
         "assign strobe_en = 1'bx;")
    edit(root / "rtl" / "wiltap_ctrl.sv", "assign pump_en   = pump_run  && !lor_held;",
         "assign pump_en   = 1'bz;")
    result = run_bench(root, "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 2


def test_compile_error_fails(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "rtl" / "wiltap_regs.sv", "endmodule", "endmodul")
    assert run_bench(root, "reset").returncode != 0


def test_missing_summary_line_fails(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "tests" / "logic" / "logic_reset_tb.sv", '"unknown_outputs = %0d"',
         '"unknown outputs: %0d"')
    assert run_bench(root, "reset").returncode != 0


def test_cycle_limit_fails(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "tests" / "logic" / "logic_reset_tb.sv", "localparam int CYCLES = 5000;",
         "localparam int CYCLES = 300;")
    assert run_bench(root, "reset").returncode != 0


def test_bench_without_model_fails(tmp_path):
    root = copy_tree(tmp_path)
    shutil.rmtree(root / "model", ignore_errors=True)
    assert run_bench(root, "bench").returncode != 0


def test_unknown_mode_fails(tmp_path):
    assert run_bench(copy_tree(tmp_path), "everything").returncode != 0


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_tools_present(tool):
    assert shutil.which(tool), f"{tool} is not installed"
