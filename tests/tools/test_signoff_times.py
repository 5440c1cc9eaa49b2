import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import signoff_times  # noqa: E402


def make_run(folder, name, deck, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.log.cmd").write_text("ngspice -b deck\n")
    (folder / f"{name}.log").write_text("done\n")
    os.utime(folder / f"{name}.log.cmd", (start, start))
    os.utime(folder / f"{name}.log", (end, end))


class SignoffTimes(unittest.TestCase):
    def test_wall_and_simulated_time_of_each_run(self):
        with tempfile.TemporaryDirectory() as top:
            corner = pathlib.Path(top) / "models" / "cell" / "tt"
            make_run(corner, "logic", "* t\n.control\ntran 3.4e-10 1.8e-06 0 3.4e-09\n.endc\n", 1000, 2707)
            make_run(corner, "arcs1-0", "tran 1e-10 36.9n\ntran 1e-10 31.7n\n", 1000, 1631)
            found = {name: (wall, ns) for name, wall, ns, _ in signoff_times.runs(top)}
            starts = {name: start for name, _, _, start in signoff_times.runs(top)}
            self.assertAlmostEqual(starts["models/cell/tt/logic"], 1000.0)
            self.assertAlmostEqual(found["models/cell/tt/logic"][0], 1707.0)
            self.assertAlmostEqual(found["models/cell/tt/logic"][1], 1800.0)
            self.assertAlmostEqual(found["models/cell/tt/arcs1-0"][0], 631.0)
            self.assertAlmostEqual(found["models/cell/tt/arcs1-0"][1], 68.6)

    def test_missing_folder_log_or_garbled_time_fails(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(FileNotFoundError):
                signoff_times.runs(pathlib.Path(top) / "nothing")
            with self.assertRaises(FileNotFoundError):
                signoff_times.runs(top)
            corner = pathlib.Path(top) / "tt"
            corner.mkdir()
            (corner / "logic.log.cmd").write_text("x")
            with self.assertRaises(FileNotFoundError):
                signoff_times.runs(top)
            make_run(corner, "logic", "tran 1e-10 lots\n", 0, 1)
            with self.assertRaises(ValueError):
                signoff_times.runs(top)

    def test_command_fails_on_a_missing_folder(self):
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "signoff_times.py"), "/nonexistent/signoff"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no signoff out folder", result.stderr)


if __name__ == "__main__":
    unittest.main()
