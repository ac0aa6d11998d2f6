# ==============================================================================
# test_leg_edges.py  Tests of the detector leg edge extraction
# ==============================================================================
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "leg_edges.py")
CASES = os.path.join(ROOT, "tests", "cases")

# Magic's netlist from signoff extract of two kit-drawn segments (180 and 135 um) and an nfet_01v8
SEGMENTS = os.path.join(CASES, "extracted_segments.spice")

specification = importlib.util.spec_from_file_location("leg_edges", SCRIPT)
leg_edges = importlib.util.module_from_spec(specification)
specification.loader.exec_module(leg_edges)


def capacitors(lines):
    """Added edge capacitors as {(node, substrate): fF}."""
    found = {}
    for line in lines:
        if line.startswith("Cedge_"):
            _, node, substrate, farads = line.split()
            found[(node, substrate)] = found.get((node, substrate), 0.0) + float(farads) * 1e15
    return found


def netlist(*cards):
    return ["* test, extracted by Magic", ".subckt test A B VSS", *cards, ".ends test"]


class Edges(unittest.TestCase):
    def test_extracted_segments(self):
        with open(SEGMENTS) as handle:
            original = handle.read().splitlines()
        lines, count = leg_edges.add_edges(original)
        self.assertEqual(count, 2)
        found = capacitors(lines)
        self.assertEqual(set(found), {("A", "VSS"), ("B", "VSS"), ("C", "VSS"), ("D", "VSS")})
        for node in "AB":
            self.assertAlmostEqual(found[(node, "VSS")], 11.84, delta=0.005)
        for node in "CD":
            self.assertAlmostEqual(found[(node, "VSS")], 8.88, delta=0.005)

        # Magic's own lines kept, in order, with the title first
        self.assertEqual([line for line in lines if not line.startswith(("Cedge_", "* with"))], original)
        self.assertEqual(lines[0], original[0])

    def test_substrate_is_the_device_node(self):
        lines, _ = leg_edges.add_edges(netlist("X1 A B VSUBS sky130_fd_pr__res_xhigh_po_0p35 l=180"))
        self.assertEqual(set(capacitors(lines)), {("A", "VSUBS"), ("B", "VSUBS")})

    def test_grounded_dummy(self):
        lines, count = leg_edges.add_edges(netlist("X1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=180",
                                                   "X2 A VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=180"))
        self.assertEqual(count, 2)
        found = capacitors(lines)
        self.assertEqual(list(found), [("A", "VSS")])
        self.assertAlmostEqual(found[("A", "VSS")], 11.84, delta=0.005)

    def test_continuation_and_comment(self):
        lines, _ = leg_edges.add_edges(netlist("X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35", "+ l=180 $ leg head",
                                               "Cw0 A VSS 6.2464e-16"))
        self.assertAlmostEqual(capacitors(lines)[("A", "VSS")], 11.84, delta=0.005)
        self.assertEqual(lines.index("Cw0 A VSS 6.2464e-16"), lines.index("+ l=180 $ leg head") + 3)

    def test_copies_multiply(self):
        lines, _ = leg_edges.add_edges(netlist("X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=135 m=2"))
        self.assertAlmostEqual(capacitors(lines)[("B", "VSS")], 17.77, delta=0.005)

    def test_no_segment_fails(self):
        with self.assertRaises(ValueError):
            leg_edges.add_edges(netlist("X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"))

    def test_garbled_device_fails(self):
        for card in ("X1 A VSS sky130_fd_pr__res_xhigh_po_0p35 l=180",
                     "X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35",
                     "X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=18O",
                     "X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=180u",
                     "X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.8e-4",
                     "X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=180 nf=2",
                     "X1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=180"):
            with self.subTest(card=card), self.assertRaises(ValueError):
                leg_edges.add_edges(netlist(card))


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.output = os.path.join(self.folder.name, "levra_ota_edges.spice")

    def run_script(self, source):
        return subprocess.run([sys.executable, SCRIPT, source, self.output], capture_output=True, text=True)

    def test_writes_the_extraction(self):
        done = self.run_script(SEGMENTS)
        self.assertEqual(done.returncode, 0, done.stderr)
        with open(self.output) as handle:
            found = capacitors(handle.read().splitlines())
        self.assertAlmostEqual(found[("A", "VSS")], 11.84, delta=0.005)

    def test_failures_leave_no_output(self):
        garbled = os.path.join(self.folder.name, "garbled.spice")
        with open(garbled, "w") as handle:
            handle.write("\n".join(netlist("X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=")) + "\n")
        plain = os.path.join(self.folder.name, "plain.spice")
        with open(plain, "w") as handle:
            handle.write("\n".join(netlist("X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15")) + "\n")
        for source in (garbled, plain, os.path.join(self.folder.name, "missing.spice")):
            with self.subTest(source=os.path.basename(source)):
                self.assertEqual(self.run_script(SEGMENTS).returncode, 0)
                done = self.run_script(source)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("error", done.stderr)
                self.assertFalse(os.path.exists(self.output))


if __name__ == "__main__":
    unittest.main()
