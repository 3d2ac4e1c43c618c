import math
import re
import tomllib

import pytest

from hyalo import startup_post
from test_posts import ROOT, START_EN, START_GROWTH, run, write_startup

SUFFIXES = {"n": 1e-9, "p": 1e-12}


def seconds(text):
    return float(text[:-1]) * SUFFIXES[text[-1]] if text[-1] in SUFFIXES else float(text)


def deck_times():
    """Time of en's rise and the end of the run in bench/startup.sp."""
    deck = (ROOT / "bench" / "startup.sp").read_text()
    enable = re.search(r"^ven en_src 0 pwl 0 0 (\S+) 0 ", deck, re.MULTILINE)
    stop = re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE)
    assert enable and stop, "bench/startup.sp: en's rise or the tran line not found"
    return seconds(enable[1]), seconds(stop[1])


def startup_limit():
    limits = tomllib.loads((ROOT / "signoff" / "hyalo.limits.toml").read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == "startup"]
    return row["max"] * 1e-9


def test_start_at_the_limit_is_read_within_the_run(tmp_path, monkeypatch, capsys):
    enable, stop = deck_times()
    limit = startup_limit()
    assert enable == pytest.approx(START_EN)

    # full swing exactly at the limit after en, in a record as long as the deck's
    middle = enable + limit - START_GROWTH * math.log(9)
    _, found = run(startup_post, write_startup(tmp_path, middle=middle, stop=stop), monkeypatch, capsys)
    assert found["start_ns"] == pytest.approx((limit - 50e-12) * 1e9, abs=0.02)
