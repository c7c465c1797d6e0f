"""The core's layout script leaves the shared temp folder alone (design notes, Two drawings of the core at once)."""
import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "murlo_core.py"

# two of the kit's PCell modules that it preprocesses to a fixed name in the temp folder
KIT_TEMP_FILES = ["ptap1_code_pre.py", "via_stack_code_pre.py"]


def test_shared_temp_folder_untouched(tmp_path):
    shared = tmp_path / "tmp"
    shared.mkdir()
    for name in KIT_TEMP_FILES:
        (shared / name).write_text("# another drawing's file\n")
    work = tmp_path / "work"
    work.mkdir()
    done = subprocess.run([sys.executable, SCRIPT], cwd=work, env=os.environ | {"TMPDIR": str(shared)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (work / "build/gds/murlo_core.gds").stat().st_size > 0
    for name in KIT_TEMP_FILES:
        assert (shared / name).read_text() == "# another drawing's file\n", name
    assert sorted(path.name for path in shared.iterdir()) == sorted(KIT_TEMP_FILES)
