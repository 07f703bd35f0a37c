#!/usr/bin/env python3
# ==============================================================================
# budget_test.py -- known-answer tests of the jitter budget
# ==============================================================================

import copy
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "model", "budget.py")
CASE = os.path.join(HERE, "cases", "budget_buffer.json")


def load():
    with open(CASE, encoding="utf-8") as handle:
        return json.load(handle)


def run(data=None, text=None):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "input.json")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text if text is not None else json.dumps(data))
        done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr


def silence(data):
    for table in [data["ports"], data["edges"]]:
        for entry in table.values():
            entry["density"] = [0.0] * len(entry["density"])
    return data


class KnownAnswers(unittest.TestCase):

    # White buffer noise is sampled once a ring edge, so the band keeps
    # 2 (f2 - f1) T of the per-edge variance (S / 2) (window / I)^2.
    def test_buffer_white(self):
        data = load()
        edge = data["edges"]["CLKOUT"]
        variance = edge["density"][0] ** 2 / 2 * edge["window"] / edge["current"] ** 2
        expected = math.sqrt(variance * 2 * (25e6 - 1e5) * 1.25e-9) * 1e12
        code, figures, _ = run(data)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["rj_buffer_ps"] / expected, 1, delta=0.005)
        self.assertAlmostEqual(figures["rj_ps"] / expected, 1, delta=0.005)
        self.assertEqual(figures["rj_ring_ps"], 0)

    def test_buffer_doubled(self):
        data = load()
        code, single, _ = run(data)
        edge = data["edges"]["CLKOUT"]
        edge["density"] = [value * math.sqrt(2) for value in edge["density"]]
        code, double, _ = run(data)
        self.assertEqual(code, 0)
        self.assertAlmostEqual((double["rj_buffer_ps"] / single["rj_buffer_ps"]) ** 2, 2, delta=0.01)

    # A flat ISF h and flat white noise S give a step of variance
    # T h^2 S / 2 each cycle.  With no loop and a band far below the
    # reference, step k moves edges k to N - 1 of its period, so the edge
    # sequence has a PSD of sum(j^2, j < N) / N times the step variance.
    def test_ring_walk(self):
        data = silence(load())
        period = data["ring_period"]
        isf = 2e3
        density = 1e-11
        node = data["ring"]["CK"]
        node["isf"] = [isf] * len(node["isf"])
        node["noise"] = [dict(table, density=[density] * len(table["density"])) for table in node["noise"]]
        data["loop_gain"] = 1e-9
        data["band"] = [1e5, 1e6]
        step = period * isf ** 2 * density ** 2 / 2
        weight = sum(j * j for j in range(16)) / 16
        expected = math.sqrt(2 * weight * step * (1e6 - 1e5) * period) * 1e12
        code, figures, _ = run(data)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["rj_ring_ps"] / expected, 1, delta=0.005)
        self.assertEqual(figures["rj_buffer_ps"], 0)

    # White noise on a bias line is white frequency noise, so each cycle
    # takes a step of variance T (g d)^2 / 2 and the answer is the walk's.
    def test_port_white(self):
        data = silence(load())
        period = data["ring_period"]
        gain = 3e3
        density = 1e-11
        port = data["ports"]["VN"]
        port.update(sensitivity=gain, density=[density] * len(port["density"]))
        data["loop_gain"] = 1e-9
        data["band"] = [1e5, 1e6]
        step = period * (gain * density) ** 2 / 2
        weight = sum(j * j for j in range(16)) / 16
        expected = math.sqrt(2 * weight * step * (1e6 - 1e5) * period) * 1e12
        code, figures, _ = run(data)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["rj_dac_ps"] / expected, 1, delta=0.01)
        self.assertEqual(figures["rj_bias_ps"], 0)

    # The same white noise on the injection edge instead of the buffer moves
    # a whole period at once, which the band sees far more strongly.
    def test_injection_differs_from_buffer(self):
        data = silence(load())
        data["edges"]["REFB"].update(current=1e-6, window=1e-10, density=load()["edges"]["CLKOUT"]["density"])
        code, figures, _ = run(data)
        self.assertEqual(code, 0)
        self.assertGreater(figures["rj_injection_ps"], 2 * run(load())[1]["rj_buffer_ps"])
        self.assertEqual(figures["rj_buffer_ps"], 0)


class BadInputs(unittest.TestCase):

    def assertFails(self, data=None, text=None, word=None):
        code, figures, message = run(data, text)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        if word:
            self.assertIn(word, message)

    def test_missing_section(self):
        data = load()
        del data["edges"]
        self.assertFails(data, word="edges")

    def test_missing_group(self):
        data = load()
        del data["edges"]["CLKOUT"]
        self.assertFails(data, word="buffer")

    def test_missing_sensitivity(self):
        data = load()
        del data["ports"]["VN"]["sensitivity"]
        self.assertFails(data, word="sensitivity")

    def test_garbled_density(self):
        data = load()
        data["edges"]["CLKOUT"]["density"][3] = "nan"
        self.assertFails(data, word="finite")

    def test_short_spectrum(self):
        data = load()
        data["edges"]["CLKOUT"]["density"] = data["edges"]["CLKOUT"]["density"][:-1]
        self.assertFails(data)

    def test_truncated_file(self):
        with open(CASE, encoding="utf-8") as handle:
            text = handle.read()
        self.assertFails(text=text[: len(text) // 2])

    def test_sweep_short_of_band(self):
        data = load()
        edge = data["edges"]["CLKOUT"]
        keep = [index for index, value in enumerate(edge["frequency"]) if value <= 1e7]
        edge["frequency"] = [edge["frequency"][index] for index in keep]
        edge["density"] = [edge["density"][index] for index in keep]
        self.assertFails(data, word="cover")

    def test_missing_file(self):
        done = subprocess.run([sys.executable, SCRIPT, os.path.join(HERE, "cases", "no_such.json")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
