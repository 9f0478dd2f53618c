"""Rule licon.15 on the drawn blocks"""

import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/licon15.drc"
DRAWN = ["integ1", "integ2", "bias", "clkgen"]
CATEGORIES = {"licon.15", "licon.15_outside"}


# signoff's DRC runs the kit's KLayout deck, which checks NPC round a poly contact only in its
# core-area form (licon.6, 0.045 um), so tests/licon15.drc holds the drawn blocks to 0.1 um.
# A missing GDS, a missing KLayout or a report without the rule's categories fails.

def violations(gds, report):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    assert gds.is_file(), f"{gds} is missing (make gds)"
    run = subprocess.run([klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}",
                          "-rd", f"report={report}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    print(f"licon.15: checked {gds.name}")
    tree = ElementTree.parse(report).getroot()
    categories = {name.text.strip("'") for name in tree.iter("name")
                  if name.text and name.text.strip("'") in CATEGORIES}
    assert categories == CATEGORIES, f"{report}: the rule's categories are missing"
    found = []
    for item in tree.find("items").iter("item"):
        category = item.find("category").text.strip("'")
        where = [value.text for value in item.iter("value")]
        found.append((category, where))
    return found


def poly_contact(cell, x, y, npc=None):
    """A 0.35 um poly strip with one 0.17 um contact at (x, y), and NPC round it by npc."""
    cell.add(gdstk.rectangle((x - 0.175, y - 0.5), (x + 0.175, y + 0.5), layer=66, datatype=20))
    cell.add(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085), layer=66, datatype=44))
    if npc is not None:
        left, right = npc
        cell.add(gdstk.rectangle((x - 0.085 - left, y - 0.185), (x + 0.085 + right, y + 0.185),
                                 layer=95, datatype=20))


def test_deck_finds_short_and_missing_npc(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("cases")
    poly_contact(cell, 0, 0, npc=(0.1, 0.1))    # clean: 0.1 um all round
    poly_contact(cell, 5, 0, npc=(0.09, 0.1))   # 0.09 um on its left
    poly_contact(cell, 10, 0)                   # no NPC at all
    # a contact on diffusion takes no NPC
    cell.add(gdstk.rectangle((14.5, -0.5), (15.5, 0.5), layer=65, datatype=20))
    cell.add(gdstk.rectangle((14.915, -0.085), (15.085, 0.085), layer=66, datatype=44))
    gds = tmp_path / "cases.gds"
    library.write_gds(gds)
    found = violations(gds, tmp_path / "cases.lyrdb")
    assert [category for category, _ in found] == ["licon.15", "licon.15_outside"]
    assert "4.825" in found[0][1][0] and "4.915" in found[0][1][0]
    assert "9.915" in found[1][1][0]


@pytest.mark.parametrize("block", DRAWN)
def test_drawn_block_keeps_licon15(block, tmp_path):
    found = violations(ROOT / "build/gds" / f"{block}.gds", tmp_path / f"{block}.lyrdb")
    assert found == []
