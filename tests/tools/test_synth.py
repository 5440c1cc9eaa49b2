import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "synth"
PAD_LIB = ROOT / "results" / "cold" / "sky130_fd_io__top_gpiov2.lib"
CORE_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
sys.path.insert(0, str(ROOT / "synth"))
sys.path.insert(0, str(ROOT / "sta"))
import check_mapping  # noqa: E402
import check_sta  # noqa: E402


def mapping(netlist):
    return subprocess.run([sys.executable, str(ROOT / "synth" / "check_mapping.py"), str(netlist)],
                          capture_output=True, text=True)


def timing(netlist, folder, pad_lib=PAD_LIB):
    return subprocess.run([sys.executable, str(ROOT / "sta" / "check_sta.py"), "--pad-lib", str(pad_lib),
                           "--core-lib", str(CORE_LIB), "--netlist", str(netlist),
                           "--log", str(pathlib.Path(folder) / "sta.log")],
                          capture_output=True, text=True)


class Mapping(unittest.TestCase):
    def test_mapped_netlist_passes(self):
        result = mapping(CASES / "gpio_loop_mapped.v")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("inout data on data_sky130_fd_io__top_gpiov2_PAD", result.stdout)
        self.assertIn("3 pads on 3 port bits, 0 failures", result.stdout)

    def test_unmapped_bidirectional_port_fails(self):
        result = mapping(CASES / "unmapped_inout.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("FAIL inout data: left unmapped", result.stdout)

    def test_mode_pin_at_the_wrong_level_fails(self):
        text = (CASES / "gpio_loop_mapped.v").read_text()
        self.assertEqual(text.count(".DM({ _06_, _06_, _07_ })"), 3)
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "slow.v"
            netlist.write_text(text.replace(".SLOW(_07_)", ".SLOW(_06_)", 1))
            result = mapping(netlist)
            self.assertEqual(result.returncode, 1)
            self.assertIn("clock_sky130_fd_io__top_gpiov2_PAD/SLOW is 1, not 0", result.stdout)

    def test_missing_or_garbled_netlist_fails(self):
        result = mapping(CASES / "nothing.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no mapped netlist", result.stderr)
        result = mapping(CASES / "truncated.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("line 100: expected '.', found 'end of file'", result.stderr)
        result = mapping(ROOT / "synth" / "gpio_loop.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("unparsed text '@(posedge clock)", result.stderr)

    def test_yosys_maps_every_port_with_the_enable_inverted(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "gpio_loop.v"
            environment = dict(os.environ, PAD_LIB=str(PAD_LIB), CORE_LIB=str(CORE_LIB), NETLIST=str(netlist))
            run = subprocess.run(["yosys", "-q", "-e", ".*", "-l", str(pathlib.Path(folder) / "yosys.log"),
                                  "-c", str(ROOT / "synth" / "map.tcl")], env=environment, capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            self.assertEqual(mapping(netlist).returncode, 0)
            module = check_mapping.top_module(check_mapping.Parser(netlist.read_text()).modules(), None)
            pad = [connections for cell_type, name, connections, _ in module.cells
                   if cell_type == check_mapping.PAD_CELL and connections["PAD"] == ("data", None)]
            self.assertEqual(len(pad), 1)
            inverters = [connections for cell_type, _, connections, _ in module.cells
                         if cell_type.startswith(("sky130_fd_sc_hd__inv_", "sky130_fd_sc_hd__clkinv_"))
                         and connections["Y"] == pad[0]["OE_N"]]
            self.assertEqual(len(inverters), 1, "OE_N is not the enable register inverted")
            self.assertEqual(inverters[0]["A"], ("enable", None))


class Timing(unittest.TestCase):
    def test_mapped_netlist_times_clean(self):
        with tempfile.TemporaryDirectory() as folder:
            result = timing(CASES / "gpio_loop_mapped.v", folder)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertIn("0 failures, worst slack max", result.stdout)

    def test_enable_arc_is_timed_where_the_library_holds_it(self):
        with tempfile.TemporaryDirectory() as folder:
            result = timing(CASES / "gpio_loop_mapped.v", folder, CASES / "gpiov2_enable.lib")
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            log = (pathlib.Path(folder) / "sta.log").read_text()
            section = log.split("== pad OE_N to PAD")[1].split("==")[0]
            self.assertIn("data_sky130_fd_io__top_gpiov2_PAD/PAD", section)

    def test_missing_transition_fails_through_opensta(self):
        groups = check_sta.timing_groups(CASES / "gpiov2_enable.lib")
        self.assertEqual([(related, kind) for related, kind, _ in groups],
                         [("OUT", "combinational"), ("OE_N", "three_state_enable"), ("OE_N", "three_state_disable")])
        text = PAD_LIB.read_text()
        start = text.index("        rise_transition (")
        end = text.index("        }\n", start) + len("        }\n")
        with tempfile.TemporaryDirectory() as folder:
            library = pathlib.Path(folder) / "no_rise_transition.lib"
            library.write_text(text[:start] + text[end:])
            result = timing(CASES / "gpio_loop_mapped.v", folder, library)
            self.assertEqual(result.returncode, 1)
            self.assertIn("missing rise_transition", result.stdout)
            library.write_text(text[:text.rindex("}")])
            result = timing(CASES / "gpio_loop_mapped.v", folder, library)
            self.assertEqual(result.returncode, 1)
            self.assertIn("syntax error", result.stdout)

    def test_unknown_cell_fails_link(self):
        self.assertEqual(mapping(CASES / "unknown_cell.v").returncode, 0)
        with tempfile.TemporaryDirectory() as folder:
            result = timing(CASES / "unknown_cell.v", folder)
            self.assertEqual(result.returncode, 1)
            self.assertIn("module sky130_fd_sc_hd__nand2_3 not found", result.stdout)
            self.assertIn("OpenSTA exited with 1", result.stdout)

    def test_missing_or_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = timing(CASES / "nothing.v", folder)
            self.assertEqual(result.returncode, 1)
            self.assertIn("no mapped netlist", result.stderr)
            result = timing(CASES / "gpio_loop_mapped.v", folder, CASES / "nothing.lib")
            self.assertEqual(result.returncode, 1)
            self.assertIn("no pad library", result.stderr)
            result = timing(CASES / "truncated.v", folder)
            self.assertEqual(result.returncode, 1)
            self.assertIn("syntax error", result.stdout)

    def test_log_with_a_warning_or_a_missing_section_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(timing(CASES / "gpio_loop_mapped.v", folder).returncode, 0)
            log = (pathlib.Path(folder) / "sta.log").read_text()
        # the committed cold library holds the disable arc from OE_N, so its section reports one path
        self.assertEqual(check_sta.judge(log, 0, True), [])
        self.assertEqual(check_sta.judge(log, 1, True), ["OpenSTA exited with 1"])
        self.assertEqual(check_sta.judge(log, None, True), ["OpenSTA did not end within 300 s"])
        warned = log.replace("== setup check\n", "== setup check\nWarning: There are 1 unconstrained endpoints.\n")
        self.assertEqual(len(check_sta.judge(warned, 0, True)), 1)
        cut = log.split("== worst hold path")[0]
        self.assertIn("missing report sections: worst hold path", check_sta.judge(cut, 0, True)[0])
        self.assertIn("pad OE_N to PAD: 1 paths reported, not 0", check_sta.judge(log, 0, False))
        violated = log.replace("slack (MET)", "slack (VIOLATED)", 1)
        self.assertTrue(any(failure.startswith("violated") for failure in check_sta.judge(violated, 0, True)))

if __name__ == "__main__":
    unittest.main()
