import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "wiltap_model_lockdet.sv")

# tap 16 OFFSET ps off tap 0 for four periods, then on it for four; the flags are read before each
# tap 0 edge
BENCH = """`timescale 1ps/1fs
module tb;
  parameter int HOLDS = 0;
  parameter int OFFSET = 100;
  logic ref_tap = 0, fb_tap = 0;
  wire early, late;
  wiltap_model_lockdet #(.WINDOW_LATE_PS(40.0), .WINDOW_EARLY_PS(40.0), .WINDOW_HOLDS(HOLDS))
    dut (.*);
  initial begin
    for (int period = 0; period < 8; period++) begin
      fork
        begin #1000 ref_tap = 1; #625 ref_tap = 0; end
        begin #(period < 4 ? 1000 + OFFSET : 1000) fb_tap = 1; #625 fb_tap = 0; end
      join
      #(period < 4 ? 200 : 300);
      $display("read %0d early %b late %b", period, early, late);
    end
    $finish;
  end
endmodule
"""


def reads(tmp_path, holds, offset):
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb",
                    f"-Ptb.HOLDS={holds}", f"-Ptb.OFFSET={offset}", MODEL, str(bench)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                         text=True).stdout
    lines = [line.split() for line in out.splitlines() if line.startswith("read ")]
    assert len(lines) == 8, out
    return [(int(fields[3]), int(fields[5])) for fields in lines]


# a held detector keeps its first decision once tap 16 is back on tap 0
@pytest.mark.parametrize("holds", [0, 1])
@pytest.mark.parametrize("offset, outside", [(100, (0, 1)), (-100, (1, 0))])
def test_off_then_in_lock(tmp_path, holds, offset, outside):
    got = reads(tmp_path, holds, offset)
    assert got[:4] == [outside] * 4
    assert got[4:] == [outside if holds else (0, 0)] * 4
