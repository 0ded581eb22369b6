import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {"ctdsm": ["int1", "int2", "loop_filter"], "loop_filter": ["int1", "int2"]}


def included(deck):
    return re.findall(r"^\.include \.\./circuits/(\w+)\.sp", deck.read_text(), re.M)


def test_every_level_comes_with_the_levels_below():
    # signoff supplies the listed cells, but the levels above them are included by each deck
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        names = included(deck)
        for level, below in LEVELS.items():
            if level in names:
                missing = [name for name in below if name not in names[:names.index(level)]]
                assert not missing, f"{deck.name} includes {level} without {', '.join(missing)} ahead of it"


def test_levels_instantiate_what_they_need():
    for level, below in LEVELS.items():
        text = (ROOT / "circuits" / f"{level}.sp").read_text()
        used = set(re.findall(r"^x\S+ .* (\w+)$", text, re.M))
        assert set(below) & used, f"{level} uses none of {below}"
