"""Unit tests of the cell declarations (scripts/cells.py): the function reader, the
arcs it derives, and every refusal of a bad declaration."""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import cells  # noqa: E402


def table(fn, names):
    tree = cells.parse_function(fn)
    out = []
    for k in range(2 ** len(names)):
        v = {n: (k >> (len(names) - 1 - i)) & 1 for i, n in enumerate(names)}
        out.append(cells.evaluate(tree, v))
    return out


def declare(text, name="X1"):
    d = Path(tempfile.mkdtemp())
    p = d / f"{name}.spice"
    p.write_text(text)
    return p


NAND2 = """*@ function Y = !(A & B)
*@ kit sky130_fd_sc_hs__nand2_1
.subckt X1 A B Y VPWR VGND VPB VNB
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN0 Y A n VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XN1 n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends X1
"""

TIEHI = """*@ tie HI = 1
*@ kit sky130_fd_sc_hs__conb_1
.subckt X1 HI VPWR VGND VPB VNB
XP HI n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XN n1 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends X1
"""


class Functions(unittest.TestCase):
    def test_precedence_is_libertys(self):
        # ! over ^ over & over |
        self.assertEqual(table("A | B & C", "ABC"), table("A | (B & C)", "ABC"))
        self.assertNotEqual(table("A | B & C", "ABC"), table("(A | B) & C", "ABC"))
        self.assertEqual(table("A & B ^ C", "ABC"), table("A & (B ^ C)", "ABC"))
        self.assertNotEqual(table("A & B ^ C", "ABC"), table("(A & B) ^ C", "ABC"))
        self.assertEqual(table("!A & B", "AB"), table("(!A) & B", "AB"))

    def test_refusals(self):
        for bad in ("A +", "(A & B", "A & B)", "A ~ B", "A B"):
            with self.assertRaises(cells.DeclError, msg=bad):
                cells.parse_function(bad)

    def test_verilog_is_parenthesised(self):
        self.assertEqual(cells.verilog(cells.parse_function("!(A1 & A2 | B1)")), "~((A1 & A2) | B1)")
        self.assertEqual(cells.verilog(cells.parse_function("A & B ^ C")), "(A & (B ^ C))")


class Library(unittest.TestCase):
    def test_declared_cells_in_order(self):
        logic = [c.name for c in cells.declared() if c.logic]
        self.assertEqual(logic[:4], ["INV_X1", "NAND2_X1", "AOI21_X1", "OAI21_X1"])
        phys = sorted(c.name for c in cells.declared() if c.physical)
        self.assertEqual(phys, ["FILL1", "FILL2", "FILL4", "TAP"])
        ties = sorted(c.name for c in cells.declared() if c.tie)
        self.assertLessEqual({"TIEHI_X1", "TIELO_X1"}, set(ties))
        # every cell is exactly one of logic, tie, physical
        for c in cells.declared():
            self.assertEqual([c.logic, c.tie, bool(c.physical)].count(True), 1, c.name)

    def test_aoi21_arcs(self):
        c = cells.by_name("AOI21_X1")
        self.assertEqual((c.inputs, c.output), (["A1", "A2", "B1"], "Y"))
        self.assertEqual(c.side_vectors("A1"), [{"A2": 1, "B1": 0}])
        self.assertEqual([cells.when(s) for s in c.side_vectors("B1")], ["!A1&!A2", "!A1&A2", "A1&!A2"])
        self.assertEqual({c.sense(p) for p in c.inputs}, {"negative_unate"})

    def test_xor_is_non_unate(self):
        p = declare(NAND2.replace("!(A & B)", "A ^ B"))
        c = cells.read(p)
        self.assertEqual(c.sense("A"), "non_unate")
        self.assertEqual(len(c.side_vectors("A")), 2)
        # under each side vector the arc is unate: positive with B low, negative with B high
        self.assertEqual([c.sense("A", s) for s in c.side_vectors("A")], ["positive_unate", "negative_unate"])

    def test_positive_unate(self):
        c = cells.read(declare(NAND2.replace("!(A & B)", "A & B")))
        self.assertEqual(c.sense("B"), "positive_unate")


class Ties(unittest.TestCase):
    def test_tie_reads(self):
        c = cells.read(declare(TIEHI))
        self.assertEqual((c.tie, c.logic, c.physical), (True, False, ""))
        self.assertEqual((c.output, c.function, c.inputs), ("HI", "1", []))
        self.assertEqual([c.value(v) for v in c.vectors()], [1])
        self.assertEqual(c.verilog_function(), "1'b1")
        lo = cells.read(declare(TIEHI.replace("HI = 1", "HI = 0")))
        self.assertEqual([lo.value(v) for v in lo.vectors()], [0])

    def test_tie_refusals(self):
        for bad, what in (("HI = 2", "held at 0 or 1"), ("HI = !HI", "held at 0 or 1"), ("HI", "held at 0 or 1"),
                          ("LO = 1", "held at 0 or 1")):
            with self.assertRaises(cells.DeclError, msg=bad) as e:
                cells.read(declare(TIEHI.replace("HI = 1", bad)))
            self.assertIn(what, str(e.exception))
        # a second signal port (an input) is not a tie cell
        with self.assertRaises(cells.DeclError) as e:
            cells.read(declare(TIEHI.replace("X1 HI VPWR", "X1 A HI VPWR").replace("n1 n1 VGND", "n1 A VGND")))
        self.assertIn("one signal port", str(e.exception))
        with self.assertRaises(cells.DeclError) as e:
            cells.read(declare(TIEHI.replace("*@ kit sky130_fd_sc_hs__conb_1\n", "")))
        self.assertIn("nearest kit cell", str(e.exception))
        with self.assertRaises(cells.DeclError) as e:
            cells.read(declare("*@ function HI = 1\n" + TIEHI))
        self.assertIn("declare exactly one", str(e.exception))


class Refusals(unittest.TestCase):
    def refused(self, text, what, name="X1"):
        with self.assertRaises(cells.DeclError) as e:
            cells.read(declare(text, name))
        self.assertIn(what, str(e.exception))

    def test_good_one_reads(self):
        c = cells.read(declare(NAND2))
        self.assertEqual((c.inputs, c.devices), (["A", "B"], 4))

    def test_no_declaration(self):
        self.refused(NAND2.replace("*@ function Y = !(A & B)\n", ""), "declare exactly one")

    def test_both_declarations(self):
        self.refused("*@ physical fill\n" + NAND2, "declare exactly one")

    def test_output_not_a_port(self):
        self.refused(NAND2.replace("Y = !(A & B)", "Z = !(A & B)"), "must be a signal port")

    def test_function_misses_an_input(self):
        self.refused(NAND2.replace("!(A & B)", "!A"), "the function uses")

    def test_input_that_never_matters(self):
        self.refused(NAND2.replace("!(A & B)", "!A | (B & !B)"), "never follows input B")

    def test_physical_with_signals(self):
        self.refused(NAND2.replace("function Y = !(A & B)", "physical fill"), "supply ports only")

    def test_no_kit_cell(self):
        self.refused(NAND2.replace("*@ kit sky130_fd_sc_hs__nand2_1\n", ""), "nearest kit cell")

    def test_sites(self):
        self.assertEqual(cells.read(declare(NAND2 + "*@ sites 3\n")).sites, 3)
        self.assertIsNone(cells.read(declare(NAND2)).sites)
        for bad in ("0", "2.5", "x"):
            self.refused(NAND2 + f"*@ sites {bad}\n", "a whole number of sites")

    def test_kit_cell_of_the_same_function(self):
        k = cells.read(declare(NAND2)).kit_cell()
        self.assertEqual((k.name, k.ports, k.function), ("sky130_fd_sc_hs__nand2_1",
                         ["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"], "!(A & B)"))

    def test_kit_cell_of_another_function(self):
        c = cells.read(declare(NAND2.replace("nand2_1", "nand3_1 Y = !(C & B & A)")))
        k = c.kit_cell()
        # our inputs it uses in our order, then its own
        self.assertEqual((k.inputs, k.output, k.function), (["A", "B", "C"], "Y", "!(C & B & A)"))
        self.assertEqual(k.ports, ["A", "B", "C", "Y", "VPWR", "VGND", "VPB", "VNB"])
        self.assertEqual(c.kit_cell().sense("C"), "negative_unate")

    def test_kit_function_refusals(self):
        self.refused(NAND2.replace("nand2_1", "nand3_1 Y !(A & B & C)"), "is `OUT = EXPR`")
        self.refused(NAND2.replace("nand2_1", "nand3_1 Y = "), "is `OUT = EXPR`")
        self.refused(NAND2.replace("nand2_1", "nand3_1 Y = !(A & B & Y)"), "the output is not an input")
        self.refused(NAND2.replace("nand2_1", "nand3_1 Y = !(A & (C | !C))"), "never follows input C")
        self.refused(NAND2.replace("nand2_1", "nand2_1 Y = !(A & B)"), "the same function")
        self.refused(TIEHI.replace("conb_1", "conb_1 HI = !A"), "only a logic cell")

    def test_unknown_key(self):
        self.refused("*@ drive 2\n" + NAND2, "unknown declaration")

    def test_name_mismatch(self):
        self.refused(NAND2, "the .subckt is X1", name="X2")


if __name__ == "__main__":
    unittest.main()
