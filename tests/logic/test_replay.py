# ---------------------------------------------------------------------------------------------
# test_replay.py   pll_cosim replaying a restore written through the port
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent / "benches"))

from loop_replay import write_replay  # noqa: E402
from loop_waves import read_vcd  # noqa: E402
from test_cosim import (CYCLES, NORM, PERIOD, PRESET_COARSE, WINDOW, deck,  # noqa: E402
                        input_events, ring_samples, simulate)

CUT_CYCLE = 14                 # the restore's writes end on cycle 7 and the loop runs from 12
CUT = CUT_CYCLE * PERIOD - 0.5e-9
SETTLED = 1e-9                 # the replayed outputs reach their pins within this of the start
ADDRESSES = (0, 1, 2, 3, 4, 5, 6, 7, 8, 12)
OUTPUT_BITS = 93


def output_events(signals, start, shift=0.0):
    """Changes of every output bit from start on, times moved back by shift."""
    events = {}
    for bit in range(OUTPUT_BITS):
        times, values = signals[f"dout{bit}"]
        keep = times >= start + shift
        before = values[times < start + shift]
        events[bit] = (int(before[-1]) if before.size else None,
                       np.round((times[keep] - shift) * 1e12, 1).tolist(),
                       values[keep].tolist())
    return events


def test_replay_reaches_the_state_written_through_the_port(tmp_path):
    """A restore written through the register port, then twelve cycles of the loop with every
    register read back, once whole and once from a replay of the recorded inputs up to the
    cut: every output after the cut, the read-back registers included, is the same."""
    reads = dict(zip(range(CUT_CYCLE, CYCLES), ADDRESSES))
    events = input_events(ring_samples(), reads=reads)

    whole = tmp_path / "whole"
    whole.mkdir()
    simulate(whole, deck(events, record="whole"))
    recorded = {**read_vcd(whole / "whole_in.vcd"), **read_vcd(whole / "whole_out.vcd")}

    tail = tmp_path / "tail"
    tail.mkdir()
    words = write_replay(tail / "replay.txt", recorded, [f"din{bit}" for bit in range(57)], CUT)
    assert words > 4 * CUT_CYCLE
    at_cut = [value for time, value in events if time <= CUT][-1]
    shifted = [(0.0, at_cut)] + [(time - CUT, value) for time, value in events if time > CUT]
    simulate(tail, deck(shifted, stop=CYCLES * PERIOD - CUT,
                        sim_args='"pll_cosim.vvp","+replay+replay.txt"', record="tail"))
    replayed = {**read_vcd(tail / "tail_in.vcd"), **read_vcd(tail / "tail_out.vcd")}

    expected = output_events(recorded, SETTLED, shift=CUT)
    found = output_events(replayed, SETTLED)
    differ = [bit for bit in range(OUTPUT_BITS) if expected[bit] != found[bit]]
    assert not differ, f"outputs {differ} differ after the replay"

    # the comparison covers a restored state: codes, norm and the loop state are there
    def read_at(signals, names, instant):
        return sum(int(signals[name][1][np.searchsorted(signals[name][0], instant, "right") - 1])
                   << bit for bit, name in enumerate(names))

    coarse = read_at(replayed, [f"dout{9 + bit}" for bit in range(5)], SETTLED)
    state = read_at(replayed, [f"dout{89 + bit}" for bit in range(4)], SETTLED)
    assert coarse == PRESET_COARSE and state == 8
    rdata = {address: read_at(replayed, [f"dout{bit}" for bit in range(8)],
                              (k + 0.9) * PERIOD - CUT) for k, address in reads.items()}
    assert (rdata[2], rdata[4], rdata[5]) == (PRESET_COARSE, NORM, WINDOW), rdata
