import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spicerun as sr


def test_stop_named_in_own_words():
    text = ('tran\ndoAnalyses: TRAN:  Timestep too small; time : 6.3235e-09, timestep : 6.25e-24: '
            'trouble with node "xb.sb"\n')
    msg = sr.why(text, [text.splitlines()[1]])
    assert msg == "the transient stopped at 6.324 ns near node xb.sb"
    assert "Timestep" not in msg and "doAnalyses" not in msg


def test_operating_point_failure():
    assert sr.why("Transient solution failed -\n", ["Transient solution failed -"]) == \
        "no operating point was found"


def test_other_failure_gives_line_not_text():
    text = "first\nsecond\nError: no such vector vout\n"
    msg = sr.why(text, ["Error: no such vector vout"])
    assert msg == "the log flags a failure at its line 3"
    assert "vout" not in msg


def test_bad_exit_with_clean_log():
    assert sr.why("all fine\n", []) == "ngspice ended with an error and flagged no line"
