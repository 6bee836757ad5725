# Install of the package in the checkout's own environment
import os
import subprocess
import sys
from pathlib import Path

import mbalay

ROOT = Path(__file__).resolve().parents[1]


def installed_at(arguments, folder):
    """Where an interpreter started in a folder outside the checkout finds the package, or None."""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    found = subprocess.run([*arguments, "-c", "import mbalay; print(mbalay.__file__)"], cwd=folder,
                           env=environment, capture_output=True, text=True, timeout=60)
    if found.returncode:
        return None
    return Path(found.stdout.strip()).resolve()


def test_test_run_imports_package_from_checkout():
    print(f"test run imports {mbalay.__file__}")
    assert Path(mbalay.__file__).resolve().is_relative_to(ROOT)


def test_environment_install_points_at_checkout(tmp_path):
    # run from outside the checkout, so that only the install can supply the package
    path = installed_at([sys.executable], tmp_path)
    print(f"{sys.executable} imports {path}")
    assert path is not None, f"{sys.executable} cannot import mbalay outside the checkout"
    assert path.is_relative_to(ROOT), f"{sys.executable} imports mbalay from {path}, outside {ROOT}"


def test_interpreter_without_site_packages_finds_nothing(tmp_path):
    assert installed_at([sys.executable, "-S"], tmp_path) is None


def test_environment_reads_klayout_of_the_machine():
    import klayout.db
    print(f"klayout.db {klayout.db.__version__} from {klayout.db.__file__}")
    assert klayout.db.__version__.startswith("0.30.")
