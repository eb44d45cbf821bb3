import os
import subprocess
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def make(*arguments, **environment):
    env = dict(os.environ, **environment)
    return subprocess.run(["make", "-s", "-C", ROOT, *arguments], capture_output=True, text=True, env=env)


class Setup(unittest.TestCase):
    def test_a_wrong_kit_stops_with_an_error(self):
        result = make("check-env", "KIT=nokit")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("kit nokit not found", result.stderr)

    def test_a_missing_kit_root_stops_with_an_error(self):
        result = make("check-env", PDK_ROOT="")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("PDK_ROOT is not set", result.stderr)

    def test_a_missing_tool_stops_with_an_error(self):
        result = make("check-env", PATH="/nonexistent:/usr/bin:/bin")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not found on PATH", result.stderr)

    def test_the_kit_is_found(self):
        result = make("check-env")
        self.assertEqual(result.returncode, 0, result.stderr)


if __name__ == "__main__":
    unittest.main()
