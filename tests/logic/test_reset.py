import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "logic" / "reset.sh"

PORTS = """module kw_corr (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    input  logic [15:0] addr,
    input  logic        clear,
    output logic        wake
);
"""

# wake has no reset, so it stays unknown on all 200 checked cycles
NEVER_RESET = PORTS + """
    always_ff @(posedge clk) wake <= wake;
endmodule
"""

UNDRIVEN = PORTS + """
    assign wake = 1'bz;
endmodule
"""

# wake turns known on the third rising edge after release, so two samples are unknown
TWO_UNKNOWN = PORTS + """
    logic [2:0] pipe;
    always_ff @(posedge clk) pipe <= {pipe[1:0], rst_n};
    assign wake = pipe[2] ? 1'b0 : 1'bx;
endmodule
"""

EXTRA_LINE = PORTS + """
    assign wake = 1'b0;
    initial $display("unknown_outputs = 5");
endmodule
"""

EARLY_FINISH = PORTS + """
    assign wake = 1'b0;
    initial #1 $finish;
endmodule
"""

FATAL = PORTS + """
    assign wake = 1'b0;
    initial #1 $fatal(1, "stop");
endmodule
"""

WRONG_NAME = PORTS.replace("kw_corr", "kw_other") + """
    assign wake = 1'b0;
endmodule
"""


class ResetScript(unittest.TestCase):

    def run_script(self, rtl_text=None, rtl_path=None):
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        env = dict(os.environ, SIGNOFF_DIR=work.name)
        if rtl_text is not None:
            rtl_path = Path(work.name) / "stub.sv"
            rtl_path.write_text(rtl_text)
        if rtl_path is not None:
            env["KW_CORR_RTL"] = str(rtl_path)
        result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        return result, Path(work.name)

    def assert_count(self, rtl_text, count):
        result, _ = self.run_script(rtl_text)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, f"unknown_outputs = {count}\n")

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("unknown_outputs", result.stdout)

    def test_correlator_is_clean(self):
        result, work = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "unknown_outputs = 0\n")
        self.assertTrue((work / "reset_run.log").is_file())

    def test_counts_every_checked_cycle(self):
        self.assert_count(NEVER_RESET, 200)

    def test_counts_high_impedance(self):
        self.assert_count(UNDRIVEN, 200)

    def test_counts_exact_cycles(self):
        self.assert_count(TWO_UNKNOWN, 2)

    def test_missing_source_fails(self):
        result, _ = self.run_script(rtl_path="/nonexistent/kw_corr.sv")
        self.assert_fails(result)

    def test_syntax_error_fails(self):
        self.assert_fails(self.run_script(PORTS + "    assign wake = ;\nendmodule\n")[0])

    def test_missing_module_fails(self):
        self.assert_fails(self.run_script(WRONG_NAME)[0])

    def test_second_count_line_fails(self):
        self.assert_fails(self.run_script(EXTRA_LINE)[0])

    def test_run_without_count_fails(self):
        self.assert_fails(self.run_script(EARLY_FINISH)[0])

    def test_fatal_run_fails(self):
        self.assert_fails(self.run_script(FATAL)[0])


if __name__ == "__main__":
    unittest.main()
