"""Tests of the array_rw stimulus generator."""

import re
from pathlib import Path

from jerram import array_stimulus as stim
from jerram.benchgen import word

ROOT = Path(__file__).resolve().parent.parent


def csparams(text):
    return {m.group(1): m.group(2) for m in re.finditer(r"^\.csparam (\w+) = (\S+)$", text, re.M)}


def test_committed_file_is_generated():
    committed = (ROOT / "tests" / "cases" / "array_rw_stimulus.inc").read_text()
    assert committed == stim.stimulus()


def test_every_word_read_back_after_its_write():
    params = csparams(stim.stimulus())
    assert int(params["reads"]) == stim.WORDS
    for a in range(stim.WORDS):
        assert int(params[f"read_word_{a}"]) == word(a)
        write_end = stim.T0_NS + a * stim.PERIOD_NS + stim.WWL_NS[1]
        strobe = float(params[f"read_at_{a}"].rstrip("n"))
        assert strobe > write_end
        assert strobe < float(params["stimulus_end"].rstrip("n"))


def test_words_are_unique():
    assert len({word(a) for a in range(stim.WORDS)}) == stim.WORDS


def test_each_wordline_pulses_once():
    text = stim.stimulus()
    for r in range(stim.WORDS):
        for name in (f"vwwl{r}", f"vrwl{r}"):
            line = re.search(rf"^{name} .*?\)$", text, re.M | re.S).group(0)
            assert line.count("{vdd}") == 2
