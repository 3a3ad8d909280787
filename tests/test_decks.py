# ----------------------------------------------------------------------------
# test_decks.py  buffer loop-break ports joined wherever the buffer is used
# ----------------------------------------------------------------------------
import glob
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = sorted(glob.glob(os.path.join(ROOT, "netlist", "*.sp"))
               + glob.glob(os.path.join(ROOT, "bench", "**", "*.sp"), recursive=True)
               + glob.glob(os.path.join(ROOT, "bench", "**", "*.inc"), recursive=True))


def buffer_instances(lines):
    """Instance lines of boslf_buffer as (name, in, out, fd, x, ibias, vdd, vss)."""
    found = []
    for line in lines:
        fields = line.split("$")[0].split()
        if len(fields) > 1 and fields[0][0] in "xX" and fields[-1] == "boslf_buffer":
            if len(fields) != 9:
                raise ValueError(f"boslf_buffer instance with {len(fields) - 2} nodes: {line.strip()}")
            found.append(tuple(fields[:8]))
    return found


def split_joins(lines):
    return [fields[0] for fields in buffer_instances(lines) if fields[3] != fields[4]]


def test_split_join_is_found():
    lines = ["xbuffer v4 out fd x ibuf vdd vss boslf_buffer  $ ports copied from the header\n",
             "xload   v4 out xb xb ibuf vdd vss boslf_buffer\n"]
    assert split_joins(lines) == ["xbuffer"]


def test_old_port_count_is_refused():
    with pytest.raises(ValueError):
        buffer_instances(["xbuffer v4 out ibuf vdd vss boslf_buffer\n"])


@pytest.mark.parametrize("path", DECKS, ids=lambda path: os.path.relpath(path, ROOT))
def test_every_deck_joins_the_loop_ports(path):
    with open(path) as handle:
        assert split_joins(handle) == []


def test_top_level_and_benches_use_the_buffer():
    users = [path for path in DECKS if buffer_instances(open(path))]
    names = {os.path.relpath(path, ROOT) for path in users}
    assert {"netlist/boslf.sp", "bench/buffer_sweep.sp", "bench/sample.sp", "bench/ota_gm.sp",
            "bench/model/blocks.sp"} <= names
