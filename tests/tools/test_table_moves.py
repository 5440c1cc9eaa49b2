import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import table_moves  # noqa: E402


def library(slews, loads, rows, when="!OE_N"):
    values = ", \\\n".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in rows)
    table = (f'index_1 ("{", ".join(f"{s:g}" for s in slews)}");\n'
             f'index_2 ("{", ".join(f"{x:g}" for x in loads)}");\nvalues ({values});')
    return f"""library (pads) {{
  cell (pad) {{
    pin (PAD) {{
      direction : inout;
      timing () {{
        related_pin : "OUT";
        timing_type : combinational;
        when : "{when}";
        cell_rise (t) {{ {table} }}
        fall_transition (t) {{ {table} }}
      }}
    }}
  }}
}}
"""


class TableMoves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.top = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.top / name
        path.write_text(text)
        return path

    def test_lookup_off_the_grid_in_both_axes_and_in_the_last_interval(self):
        # corners all differ: 1, 2, 4, 8 on the first interval; 3, 5, 11, 13 on the last
        table = ([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], [[1.0, 2.0, 3.0], [4.0, 8.0, 5.0], [6.0, 11.0, 13.0]])
        self.assertAlmostEqual(table_moves.lookup(table, 0.25, 0.5), 0.75 * 0.75 * 1 + 0.25 * 0.75 * 4 + 0.75 * 0.25 * 2 + 0.25 * 0.25 * 8)
        # last interval in both axes: s = 0.5 between 1 and 3, t = 0.25 between 2 and 6
        self.assertAlmostEqual(table_moves.lookup(table, 2.0, 3.0), 0.5 * 0.75 * 8 + 0.5 * 0.75 * 11 + 0.5 * 0.25 * 5 + 0.5 * 0.25 * 13)
        with self.assertRaises(ValueError):
            table_moves.lookup(table, 3.01, 1.0)

    def test_largest_change_either_order_and_shared_points_apart(self):
        before = self.write("before.lib", library([0.1, 1.0], [1.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]))
        # one entry 2% up, another 5% down, and a column between the earlier ones
        after = self.write("after.lib", library([0.1, 1.0], [1.0, 2.0, 3.0], [[1.02, 1.5, 2.0], [2.85, 3.6, 4.0]]))
        result = table_moves.moves(table_moves.read_tables(before), table_moves.read_tables(after))
        grid, grid_count, between, between_count = result["cell_rise"]
        self.assertAlmostEqual(grid, 5.0)
        self.assertEqual(grid_count, 4)
        self.assertAlmostEqual(between, 100.0 * 0.1 / 3.5)
        self.assertEqual(between_count, 2)
        swapped = self.write("swapped.lib", library([0.1, 1.0], [1.0, 2.0, 3.0], [[0.95, 1.5, 2.0], [3.06, 3.5, 4.0]]))
        result = table_moves.moves(table_moves.read_tables(before), table_moves.read_tables(swapped))
        self.assertAlmostEqual(result["cell_rise"][0], 5.0)

    def test_entry_outside_the_earlier_range_is_not_compared(self):
        before = self.write("before.lib", library([0.1, 1.0], [1.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]))
        after = self.write("after.lib", library([0.1, 1.0], [0.01, 1.0, 3.0], [[9.0, 1.0, 2.0], [9.0, 3.0, 4.0]]))
        result = table_moves.moves(table_moves.read_tables(before), table_moves.read_tables(after))
        self.assertEqual(result["cell_rise"][:2], [0.0, 4])

    def test_missing_garbled_or_unmatched_tables_fail(self):
        with self.assertRaises(FileNotFoundError):
            table_moves.read_tables(self.top / "nothing.lib")
        garbled = self.write("garbled.lib", library([0.1, 1.0], [1.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]).replace("4, 3", "4x, 3"))
        garbled.write_text(garbled.read_text().replace('"3, 4"', '"3, 4q"'))
        with self.assertRaises(ValueError):
            table_moves.read_tables(garbled)
        short = self.write("short.lib", library([0.1, 1.0], [1.0, 3.0], [[1.0, 2.0], [3.0]]))
        with self.assertRaises(ValueError):
            table_moves.read_tables(short)
        empty = self.write("empty.lib", "library (pads) { cell (pad) { pin (PAD) { direction : inout; } } }\n")
        with self.assertRaises(ValueError):
            table_moves.read_tables(empty)
        one = table_moves.read_tables(self.write("one.lib", library([0.1], [1.0], [[1.0]])))
        other = table_moves.read_tables(self.write("other.lib", library([0.1], [1.0], [[1.0]], when="OE_N")))
        with self.assertRaises(ValueError):
            table_moves.moves(one, other)

    def test_command_prints_each_class(self):
        before = self.write("before.lib", library([0.1, 1.0], [1.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]))
        printed = subprocess.run([sys.executable, str(ROOT / "tools" / "table_moves.py"), str(before), str(before)],
                                 capture_output=True, text=True, check=True).stdout
        self.assertIn("| cell_rise | 0.0000% | 4 | - | 0 |", printed)
        self.assertIn("| fall_transition | 0.0000% | 4 | - | 0 |", printed)
        failed = subprocess.run([sys.executable, str(ROOT / "tools" / "table_moves.py"), str(before)],
                                capture_output=True, text=True)
        self.assertNotEqual(failed.returncode, 0)


if __name__ == "__main__":
    unittest.main()
