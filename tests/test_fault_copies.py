import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dipsel.checks import contacts, relaxed

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def project_copy(folder, patch):
    """The tracked and new files of the project, with one fault patch applied and every cell built."""
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, listing.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    subprocess.run([sys.executable, "-m", "dipsel.build", "--gds", "build/gds", "--lef", "build/lef"],
                   cwd=folder, check=True, capture_output=True, env=dict(os.environ))
    return folder


def test_lost_contact_passes_the_kit_lvs_and_fails_ours(tmp_path):
    copy = project_copy(tmp_path, "lost_contact.patch")
    extract = subprocess.run(["signoff", "extract", "signoff/dipsel.toml", "dipsel__plat_1"],
                             cwd=copy, capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    assert (copy / "build" / "extracted" / "dipsel__plat_1.spice").is_file()

    misses, exceptions = contacts.check(copy / "build" / "gds", ["dipsel__plat_1"])
    assert len(misses) == 1
    assert misses[0].held == 1 and misses[0].capacity == 2


def test_tight_spacing_passes_the_kit_drc_and_fails_ours(tmp_path):
    copy = project_copy(tmp_path, "tight_spacing.patch")
    run = subprocess.run(["signoff", "run", "signoff/dipsel.toml", "--only", "drc"],
                         cwd=copy, capture_output=True, text=True)
    report = json.loads((copy / "build" / "signoff" / "dipsel" / "report.json").read_text())
    items = {item["name"]: item["status"] for item in report["checks"]["drc"]["items"]}
    drawn = tomllib.loads((copy / "signoff" / "dipsel.toml").read_text())["library"]["cells"]
    assert items == {name: "pass" for name in drawn}, run.stdout[-2000:]

    deck = tmp_path / "relaxed.drc"
    deck.write_text(relaxed.deck_text())
    markers = relaxed.check(copy / "build" / "gds" / "dipsel__plat_1.gds", "dipsel__plat_1", deck, tmp_path)
    assert any(rule == "li.3" for rule, x, y in markers)


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_fault_patches_say_what_they_are(patch):
    assert (FAULTS / patch).read_text().startswith("deliberate test bug")


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_fault_patches_apply_to_this_tree(patch):
    check = subprocess.run(["patch", "-p1", "--dry-run", "--quiet", "-i", str(FAULTS / patch)],
                           cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
