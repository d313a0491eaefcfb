import os
import tempfile
import unittest

import numpy as np

from model import logic_cases
from model.comparator import search


class CaseFileTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.cases = logic_cases.make_cases()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "cases.txt")

    def tearDown(self):
        self.folder.cleanup()

    def written(self, count=6):
        logic_cases.write_cases(self.path, self.cases[:count])
        with open(self.path) as file:
            return file.read()

    def rewrite(self, text):
        with open(self.path, "w") as file:
            file.write(text)

    def assertRefused(self, text):
        self.rewrite(text)
        with self.assertRaises(logic_cases.CaseFileError):
            logic_cases.read_cases(self.path)

    # round trip
    def test_round_trip_is_exact(self):
        logic_cases.write_cases(self.path, self.cases)
        read = logic_cases.read_cases(self.path)
        self.assertEqual(len(read), len(self.cases))
        for mine, theirs in zip(self.cases, read):
            self.assertEqual(mine.offset_mv, theirs.offset_mv)
            self.assertEqual(mine.weights_mv, theirs.weights_mv)
            self.assertEqual(mine.round_mv, theirs.round_mv)
            self.assertTrue(np.array_equal(mine.counted_mv, theirs.counted_mv))
            self.assertTrue(np.array_equal(mine.uncounted_mv, theirs.uncounted_mv))
            self.assertEqual((mine.reset_edge, mine.reset_phase_ps, mine.reset_hold),
                             (theirs.reset_edge, theirs.reset_phase_ps, theirs.reset_hold))
            self.assertEqual((mine.saturation, mine.code), (theirs.saturation, theirs.code))

    def test_code_read_back_is_the_search_on_the_draws_read_back(self):
        logic_cases.write_cases(self.path, self.cases)
        for case in logic_cases.read_cases(self.path):
            self.assertEqual(search(case.comparator(), noise_mv=case.counted_mv), case.code)

    # truncated
    def test_truncated_file_is_refused(self):
        text = self.written()
        for length in (0, 10, len(text) // 3, len(text) // 2, len(text) - 10):
            with self.subTest(length=length):
                self.assertRefused(text[:length])

    def test_file_without_closing_line_is_refused(self):
        text = self.written()
        self.assertRefused(text[:text.rindex("end")])

    def test_missing_case_is_refused(self):
        text = self.written()
        lines = text.splitlines()
        self.assertRefused("\n".join(lines[:1] + lines[5:]) + "\n")

    def test_missing_file_is_refused(self):
        with self.assertRaises(logic_cases.CaseFileError):
            logic_cases.read_cases(os.path.join(self.folder.name, "absent.txt"))

    # garbled
    def test_garbled_number_is_refused(self):
        text = self.written()
        lines = text.splitlines()
        words = lines[3].split()
        for word in ("0.1x", "abc", "nan", "inf", "--1"):
            with self.subTest(word=word):
                self.assertRefused("\n".join(lines[:3] + [" ".join(words[:5] + [word] + words[6:])] + lines[4:]))

    def test_garbled_header_is_refused(self):
        text = self.written()
        self.assertRefused(text.replace(logic_cases.HEADER, "kaytrim_cases", 1))
        self.assertRefused(text.replace(f" {logic_cases.COUNTED} ", " 47 ", 1))

    def test_wrong_counts_are_refused(self):
        text = self.written()
        self.assertRefused(text.replace(f"{logic_cases.HEADER} 6", f"{logic_cases.HEADER} 7", 1))
        self.assertRefused(text.replace("end 6", "end 5"))

    def test_out_of_order_case_is_refused(self):
        self.assertRefused(self.written().replace("case 2 ", "case 3 ", 1))

    def test_code_out_of_range_is_refused(self):
        text = self.written()
        code = f"code {self.cases[0].code}\n"
        self.assertRefused(text.replace(code, "code 64\n", 1))

    def test_trailing_text_is_refused(self):
        self.assertRefused(self.written() + "case 6\n")

    # case set
    def test_cases_repeat(self):
        again = logic_cases.make_cases()
        self.assertTrue(all(np.array_equal(a.counted_mv, b.counted_mv) and a.offset_mv == b.offset_mv
                            for a, b in zip(self.cases, again)))

    def test_case_set_reaches_past_both_ends(self):
        self.assertGreaterEqual(len(self.cases), 200)
        low = [case for case in self.cases if case.saturation == 0]
        high = [case for case in self.cases if case.saturation == 63]
        self.assertGreaterEqual(len(low), 5)
        self.assertGreaterEqual(len(high), 5)
        self.assertTrue(all(case.code == 0 for case in low))
        self.assertTrue(all(case.code == 63 for case in high))
        self.assertGreaterEqual(sum(case.reset_edge > 0 for case in self.cases), 20)

    def test_last_counted_edge_is_before_done(self):
        self.assertEqual(logic_cases.counted_edge(0, 0), 36)
        self.assertEqual(logic_cases.counted_edge(5, 7) + 1, logic_cases.DONE_EDGE)
        self.assertEqual(logic_cases.DONE_EDGE, 89)


if __name__ == "__main__":
    unittest.main()
