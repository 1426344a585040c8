"""Tests of scripts/configuration.py, which reads a sign-off configuration with its includes."""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import configuration  # noqa: E402


class Load(unittest.TestCase):
    def test_filter_configuration_has_its_shared_settings(self):
        whole = configuration.load("signoff/rutlaf.toml")
        self.assertIn("reltol", whole["spice"]["options"])
        self.assertEqual(whole["library"]["bench"], "cal")
        self.assertIn("core", whole["library"]["cells"])
        self.assertLessEqual({"tt", "ss_cold", "ff_hot"}, {corner["name"] for corner in whole["corner"]})

    def test_restart_configuration_shares_the_same_simulator_settings(self):
        self.assertEqual(configuration.load("signoff/restart.toml")["spice"],
                         configuration.load("signoff/rutlaf.toml")["spice"])

    def test_sampler_corners_are_the_specifications(self):
        locked = {corner["name"]: corner for corner in configuration.load("signoff/rutlaf.limits.toml")["corner"]}
        for corner in configuration.load("signoff/sampler.toml")["corner"]:
            self.assertEqual(corner, locked[corner["name"]])

    def test_lists_follow_one_another_and_a_clash_is_an_error(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "a.toml").write_text('x = 1\n[[row]]\nname = "a"\n')
            (folder / "b.toml").write_text(f'include = "{folder / "a.toml"}"\n[[row]]\nname = "b"\n')
            (folder / "c.toml").write_text(f'include = "{folder / "a.toml"}"\nx = 2\n')
            whole = configuration.load(folder / "b.toml")
            self.assertEqual([row["name"] for row in whole["row"]], ["a", "b"])
            with self.assertRaises(ValueError):
                configuration.load(folder / "c.toml")


if __name__ == "__main__":
    unittest.main()
