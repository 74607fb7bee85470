# Kit rules on the drawn resonator that the sign-off deck does not run
#
# The sign-off DRC runs the kit's sky130A_mr.drc, which codes npc's enclosure of a poly contact
# only inside areaid.ce (its licon.6). The kit's other KLayout deck, sky130A.lydrc, codes the
# periphery rule licon.15 (npc encloses every poly contact by 0.1 um), but only with its front-end
# group on. This test runs that deck, from a copy outside the project with the front-end group
# switched on and one thread, on the GDS that `make layout` writes, and judges licon.15 alone;
# the deck's other rules are printed but not judged here.

import html
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "resonator.gds"
JUDGED = ("licon.15",)


def kit_deck(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/drc/sky130A.lydrc"
    text = html.unescape(re.search(r"<text>(.*)</text>", source.read_text(), re.S).group(1))
    for old, new in (("FEOL    = false", "FEOL    = true"), ("threads(4)", "threads(1)")):
        assert text.count(old) == 1, f"the kit's deck no longer holds '{old}'"
        text = text.replace(old, new)
    deck = tmp_path / "sky130A_feol.drc"
    deck.write_text(text)
    return deck


def test_resonator_poly_contact_npc(tmp_path):
    assert GDS.exists(), f"{GDS} is missing: run make layout"
    report = tmp_path / "report.lyrdb"
    run = subprocess.run(["klayout", "-b", "-rd", f"input={GDS}", "-rd", f"report={report}",
                          "-r", str(kit_deck(tmp_path))], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    database = ElementTree.parse(report).getroot()
    categories = {c.findtext("name").strip("'") for c in database.find("categories").iter("category")}
    markers = Counter(item.findtext("category").strip("'") for item in database.find("items"))
    print("markers of the kit's sky130A.lydrc on the resonator:", dict(markers) or "none")
    for rule in JUDGED:
        assert rule in categories, f"the deck did not run {rule}"
        assert markers[rule] == 0, f"{rule}: {markers[rule]} markers"
