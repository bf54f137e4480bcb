import re

from conftest import ROOT

PENDING = ROOT / "signoff/pending"

# parts that later releases of the specification name and that nothing in the project builds yet
LATER_PARTS = {
    "nipsizer:mixer": "mixer",
    "nipsizer:converter_layout": "converter",
    "nipsizer:row_tile": "row tile",
}


def rows():
    found = {}
    for number, line in enumerate(PENDING.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        assert match, f"signoff/pending line {number} has no key and reason: {line!r}"
        key, reason = match.groups()
        assert key not in found, f"signoff/pending names {key} twice"
        found[key] = reason
    return found


def test_every_row_has_a_key_and_a_reason():
    for key, reason in rows().items():
        assert re.match(r"^[\w*-]+(:[\w*-]+){1,2}$", key), key
        assert len(reason.split()) >= 3, f"{key}: {reason}"


def test_parts_not_built_yet_are_listed():
    found = rows()
    for key, words in LATER_PARTS.items():
        assert key in found, f"signoff/pending has no row {key}"
        assert found[key].startswith("not built yet") and words in found[key], found[key]
