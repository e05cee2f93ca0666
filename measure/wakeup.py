"""The wakeup bench: a steady run of the short tone for the settled level, then the run through power-down.

Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.
Both runs use the deck benches/wakeup.sp. The release run takes the code record that ends a burst at full
scale before the short tone; the steady run takes the short tone alone.

    python3 -m measure.wakeup
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import conditions, decks, envelope, settled, spectrum, stimulus, waveform

DECK = Path("benches/wakeup.sp")
# mid code 32 at the controller's outputs: therm 0001111, bin 000
MID_CODE = {"th0": 1, "th1": 1, "th2": 1, "th3": 1, "th4": 0, "th5": 0, "th6": 0, "bin2": 0, "bin1": 0, "bin0": 0}


def deck(text, folder, steady):
    """The run deck of the steady or the release run."""
    codes = Path.cwd() / "tests" / "cases" / ("short_tone_codes.sp" if steady else "wakeup_codes.sp")
    return (f"* wakeup, {'steady' if steady else 'release'} run\n.param release_run={0 if steady else 1}\n"
            f"{decks.header()}.include {codes}\n{decks.body(text, folder)}\n.end\n")


def finish(folder, name, process):
    decks.finish(folder, name, process)
    (folder / name / "wake.txt").replace(folder / f"{name}.txt")


def hold(time, wake, release):
    """Controller clock edges from the synchronised release to the first code other than mid code, and its time.

    The first two edges after the release (a runt included) clock the pd synchroniser.
    """
    middle = (np.max(wake["clk_g"]) + np.min(wake["clk_g"])) / 2
    after = time > release
    changed = np.zeros(len(time), dtype=bool)
    for name, level in MID_CODE.items():
        changed |= (wake[name] > middle) != bool(level)
    changed &= after
    if not np.any(changed):
        raise waveform.WaveformError("the controller holds mid code to the end of the release run: truncated")
    change = time[np.argmax(changed)]
    edges = waveform.crossings(time, wake["clk_g"], middle, rising=True)
    return int(np.count_nonzero((edges > release) & (edges < change))) - 2, change


def lo_level(time, value, start):
    """Amplitude at fLO over one sample period from start."""
    points = conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD
    values = waveform.resample(time, value, start, start + conditions.SAMPLE_PERIOD, points)
    return spectrum.amplitudes(values)[conditions.LO_PER_SAMPLE]


def figures(folder):
    short = conditions.SHORT_TONE
    steady = waveform.read(folder / "steady.txt", ["outd", "lod"])
    start, stop = stimulus.record_window(short)
    if steady["time"][-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError("the steady run ends before its record: truncated")
    settled_level = envelope.window_amplitude(steady["time"], steady["outd"], start, short)
    wake = waveform.read(folder / "release.txt", ["outd", "pd", "clk_g", *MID_CODE, *(f"qd{index}" for index in range(20))])
    time = wake["time"]
    falls = waveform.crossings(time, wake["pd"], (np.max(wake["pd"]) + np.min(wake["pd"])) / 2, rising=False)
    if len(falls) != 1:
        raise waveform.WaveformError(f"pd falls {len(falls)} times in the release run, not once")
    release = falls[0]
    rises = waveform.crossings(time, wake["pd"], (np.max(wake["pd"]) + np.min(wake["pd"])) / 2, rising=True)
    if len(rises) != 1 or rises[0] > release:
        raise waveform.WaveformError(f"pd rises {len(rises)} times in the release run, not once before its fall")
    ends, amplitudes = envelope.windows(time, wake["outd"], release, short)
    hold_cycles, change = hold(time, wake, release)
    periods = int(np.floor((change - release) / conditions.SAMPLE_PERIOD))
    if periods < 1:
        raise waveform.WaveformError("no whole sample period between the release and the first code")
    held = [lo_level(time, wake["outd"], release + k * conditions.SAMPLE_PERIOD) for k in range(periods)]
    after = time >= rises[0]
    return {
        "wake_ns": envelope.wake_time(ends, amplitudes, settled_level, release) * 1e9,
        "settled_dbm": spectrum.dbm(settled_level),
        "last_window_db": spectrum.db(amplitudes[-1] / settled_level),
        "release_ns": release * 1e9,
        "hold_cycles": hold_cycles,
        "hold_lo_dbm": spectrum.dbm(max(held)),
        "quad_drain_max_v": max(float(np.max(wake[f"qd{index}"][after])) for index in range(20)),
        "lo_drift_pct": settled.lo_drift_pct(steady["time"], steady["lod"], start, stop),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = decks.inline(DECK)
    # one after the other, so that the bench takes one core as signoff assumes
    for steady, name in ((True, "steady"), (False, "release")):
        finish(folder, *decks.start(folder, name, deck(text, folder, steady=steady)))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, waveform.WaveformError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
