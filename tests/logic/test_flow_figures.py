import importlib.util
import io
import json
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

UNITS = " time 1ns\n capacitance 1pF\n"


def timing_log(setup, hold, units=UNITS):
    return (f"{units}Startpoint: addr[14] (input port clocked by clk)\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


class Figures(unittest.TestCase):

    def setUp(self):
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        self.work = Path(work.name)

    def write(self, name, text):
        path = self.work / name
        path.write_text(text)
        return str(path)

    def route(self, metrics):
        return self.write("5_2_route.json", json.dumps(metrics))

    def run_main(self, *paths):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = figures.main(["figures.py", *paths])
        return code, out.getvalue()

    def test_known_answer(self):
        route = self.route({"detailedroute__route__drc_errors__iter:0": 12,
                            "detailedroute__route__drc_errors": 3})
        slow = self.write("slow.log", timing_log("395.6470", "0.4337"))
        fast = self.write("fast.log", timing_log("399.1532", "-0.2194"))
        code, out = self.run_main(route, slow, fast)
        self.assertEqual(code, 0)
        self.assertEqual(out, "route_violations = 3\nsetup_slack_ns = 395.6470\n"
                              "hold_slack_ns = -0.2194\n")

    def test_worst_in_either_order(self):
        first = self.write("a.log", timing_log("2.5", "0.75"))
        second = self.write("b.log", timing_log("-1.25", "1.5"))
        for order in ([first, second], [second, first]):
            self.assertEqual(figures.figures(self.route({"detailedroute__route__drc_errors": 0}), order),
                             (0, -1.25, 0.75))

    def test_missing_route_metrics_fail(self):
        log = self.write("slow.log", timing_log("1.0", "1.0"))
        for metrics in ({"detailedroute__route__drc_errors__iter:0": 0},
                        {"detailedroute__route__drc_errors": "0"},
                        {"detailedroute__route__drc_errors": -1},
                        [0]):
            with self.assertRaises(figures.FigureError):
                figures.figures(self.route(metrics), [log])
        with self.assertRaises(figures.FigureError):
            figures.figures(self.write("bad.json", "{\"detailedroute"), [log])
        with self.assertRaises(figures.FigureError):
            figures.figures(str(self.work / "absent.json"), [log])

    def test_garbled_timing_fails(self):
        route = self.route({"detailedroute__route__drc_errors": 0})
        bad_logs = {
            "no_hold": UNITS + "worst slack max 1.0\n",
            "no_units": timing_log("1.0", "1.0", units=" time 1ps\n"),
            "unreadable": timing_log("1.0", "1..0"),
            "untimed": timing_log("INF", "1.0"),
            "huge": timing_log("1e+30", "1.0"),
            "twice": timing_log("1.0", "1.0") + "worst slack min 2.0\n",
            "empty": "",
        }
        for name, text in bad_logs.items():
            with self.subTest(name):
                with self.assertRaises(figures.FigureError):
                    figures.figures(route, [self.write(name + ".log", text)])
        with self.assertRaises(figures.FigureError):
            figures.figures(route, [str(self.work / "absent.log")])

    def test_failure_prints_no_figures(self):
        route = self.route({"detailedroute__route__drc_errors": 0})
        good = self.write("slow.log", timing_log("1.0", "1.0"))
        bad = self.write("fast.log", UNITS)
        code, out = self.run_main(route, good, bad)
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertNotEqual(self.run_main(route)[0], 0)


if __name__ == "__main__":
    unittest.main()
