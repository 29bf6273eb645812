# ==== test_line_bench.py: the line bench's tap loads, without ngspice ====

import re

import pytest

from synthetic import ROOT

BENCH = ROOT / "benches" / "line.sp"
SPICE = ROOT / "spice"
TAPS = [f"phi{k}" for k in range(9)]


def devices(text, subckt):
    """The x lines of one subcircuit, comments dropped, as tuples of words with name=value words
    normalised, keyed by instance name."""
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends", text)
    if body is None:
        raise ValueError(f"no subcircuit {subckt}")
    out = {}
    for raw in body.group(1).splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        out[words[0].lower()] = tuple(words[1:])
    return out


def renamed(device, names):
    return tuple(names.get(word, word) for word in device)


def pair_differences(bench, block, subckt, mapping, names):
    """Devices of the bench's tap_load that differ from the block's, as (bench device, block device) names."""
    load = devices(bench, "tap_load")
    cell = devices(block, subckt)
    return [(mine, theirs) for mine, theirs in mapping.items()
            if load.get(mine) != renamed(cell.get(theirs, ()), names)]


SAMPLER = ({"xm1": "xm1", "xm2": "xm2", "xm3": "xm3", "xm4": "xm4"}, {"CLKS": "TAP"})
DETECTOR_FB = ({"xm1": "xm1", "xm2": "xm2", "xm3": "xm5", "xm4": "xm6"},
               {"FB": "TAP", "fbb": "ck1", "fbi": "c"})
DETECTOR_REF = ({"xm1": "xm3", "xm2": "xm4", "xm3": "xm7", "xm4": "xm8"},
                {"REF": "TAP", "refb": "ck1", "refi": "c"})


@pytest.mark.parametrize("block, subckt, pair", [
    ("sampler.sp", "sampler", SAMPLER),
    ("bbpd.sp", "bbpd", DETECTOR_FB),
    ("bbpd.sp", "bbpd", DETECTOR_REF),
], ids=["sampler", "detector_fb", "detector_ref"])
def test_tap_load_is_the_blocks_input_pair(block, subckt, pair):
    mapping, names = pair
    assert len(devices(BENCH.read_text(), "tap_load")) == 4
    assert pair_differences(BENCH.read_text(), (SPICE / block).read_text(), subckt, mapping, names) == []


def test_a_resized_device_is_seen():
    bench = BENCH.read_text()
    resized = re.sub(r"(?m)^(xm2\s+ck1\s+TAP\s+VDD\s+VDD\s+\S+\s+)w=1 ", r"\1w=1.2 ", bench, count=1)
    assert resized != bench
    mapping, names = SAMPLER
    assert pair_differences(resized, (SPICE / "sampler.sp").read_text(), "sampler", mapping, names) \
        == [("xm2", "xm2")]


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices(".subckt other A B\n.ends\n", "tap_load")


def top_loads(text):
    """{tap: [cgate of each tap_load on it]} and {node: capacitance} of the top level's c lines."""
    loads, caps, inside = {}, {}, False
    for raw in text.split(".control")[0].splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            inside = True
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if inside or not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower().startswith("x") and "tap_load" in words:
            gate = dict(word.split("=") for word in words if "=" in word).get("cgate", "5f")
            loads.setdefault(words[1].lower(), []).append(gate)
        elif words[0].lower().startswith("c") and len(words) == 4:
            caps[words[1].lower()] = words[3]
    return loads, caps


def test_every_tap_carries_a_sampler_the_detector_on_phi0_and_phi8_and_its_wire():
    loads, caps = top_loads(BENCH.read_text())
    assert sorted(loads) == TAPS
    for tap in TAPS:
        expected = ["5f", "7f"] if tap in ("phi0", "phi8") else ["5f"]
        assert sorted(loads[tap]) == expected, tap
        assert caps[tap] == "6f", tap
    assert "ck" in caps and "ckn" in caps
