import json
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "ibis_parse.py"
CASES = ROOT / "tests" / "cases" / "ibis"
PYTHON = os.environ.get("IBIS_PYTHON", "")
IXEMS = os.environ.get("IXEMS_BINARY", "")


def run(*arguments, python=None, options=()):
    return subprocess.run([python or PYTHON, *options, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def sample_json():
    done = subprocess.run([IXEMS, "ibis-read", str(CASES / "sample.ibs")], capture_output=True, text=True, check=True)
    return json.loads(done.stdout)


class SecondParser(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for name, path in (("IBIS_PYTHON", PYTHON), ("IXEMS_BINARY", IXEMS)):
            if not path or not os.access(path, os.X_OK):
                raise RuntimeError(f"{name} must name an executable, found '{path}' (make venv-ibis, make ixems)")

    def assert_fails(self, done, message):
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn(message, done.stderr)
        self.assertNotIn("PASS", done.stdout)

    def with_json(self, data, ibs=CASES / "sample.ibs"):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ours.json"
            path.write_text(json.dumps(data))
            return run(ibs, path)

    def test_sample_and_its_json_agree(self):
        done = run(CASES / "sample.ibs", "--ixems", IXEMS)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("[Model] gpiov2_out [Pulldown]: 32 values compared", done.stdout)
        self.assertIn("ibis_parse: PASS: 155 values in 8 tables agree", done.stdout)
        self.assertEqual(self.with_json(sample_json()).returncode, 0)

    def test_garbled_file_fails(self):
        self.assert_fails(self.with_json(sample_json(), CASES / "garbled_number.ibs"), "pyibis-ami could not parse")
        self.assert_fails(run(CASES / "garbled_number.ibs", "--ixems", IXEMS), "pyibis-ami could not parse")

    def test_one_changed_value_fails(self):
        data = sample_json()
        data["models"][0]["iv"][0]["rows"][1][1] *= 1 + 1e-6
        self.assert_fails(self.with_json(data), "DIFF [Model] gpiov2_out [Pulldown] row 2 I(typ)")

    def test_na_against_a_value_fails(self):
        data = sample_json()
        data["models"][0]["iv"][2]["rows"][0][2] = -1.0
        self.assert_fails(self.with_json(data), "DIFF [Model] gpiov2_out [GND Clamp] row 1 I(min): ixems -1.0")

    def test_changed_ramp_fails(self):
        data = sample_json()
        data["models"][0]["ramp"]["dt_fall"][2] *= 1.001
        self.assert_fails(self.with_json(data), "DIFF [Model] gpiov2_out [Ramp] dV/dt falling max")

    def test_missing_table_fails(self):
        data = sample_json()
        del data["models"][0]["iv"][3]
        self.assert_fails(self.with_json(data), "[POWER Clamp]: only pyibis-ami has it")
        data = sample_json()
        del data["models"][0]["waveforms"][0]
        self.assert_fails(self.with_json(data), "[Rising Waveform]: only pyibis-ami has it")

    def test_file_that_ixems_refuses_fails(self):
        self.assert_fails(run(CASES / "na_typ.ibs", "--ixems", IXEMS), "ixems ibis-read failed (1)")

    def test_missing_inputs_fail(self):
        self.assert_fails(run(CASES / "absent.ibs", "--ixems", IXEMS), "cannot read")
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(run(CASES / "sample.ibs", pathlib.Path(folder) / "absent.json"),
                              "cannot read the JSON of ixems")

    def test_without_pyibis_ami_fails(self):
        # -S leaves the venv's site-packages off the path
        self.assert_fails(run(CASES / "sample.ibs", "--ixems", IXEMS, options=("-S",)), "cannot import pyibis-ami")


if __name__ == "__main__":
    unittest.main(argv=sys.argv[:1])
