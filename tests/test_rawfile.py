# Raw file reader tests
import shutil

import numpy as np
import pytest

from conftest import CASES, run_deck
from sisterpairdriver.pstep import CONTRACT
from sisterpairdriver.rawfile import RawFileError, read_transient


def test_reads_contract(bench):
    vectors = read_transient(bench / "pstep_high.raw", CONTRACT)
    assert set(vectors) == set(CONTRACT)
    lengths = {len(values) for values in vectors.values()}
    assert len(lengths) == 1 and lengths.pop() > 1000
    assert np.all(np.diff(vectors["time"]) >= 0)
    assert vectors["v(vsup)"] == pytest.approx(1.2)
    assert np.all(vectors["i(vvdd)"] < 0)


def test_truncated(bench, tmp_path):
    data = (bench / "pstep_high.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError, match=r"cut\.raw: truncated: holds \d+ of \d+ data bytes"):
        read_transient(cut, CONTRACT)


def test_header_only(bench, tmp_path):
    data = (bench / "pstep_high.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: data.index(b"Variables:")])
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read_transient(cut, CONTRACT)


def test_garbled():
    with pytest.raises(RawFileError, match="garbled_header.txt: header field 'No. Variables' is missing or not a whole number"):
        read_transient(CASES / "garbled_header.txt", CONTRACT)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw: no such raw file"):
        read_transient(tmp_path / "absent.raw", CONTRACT)


def test_missing_vector(bench, tmp_path):
    shutil.copy(bench / "pstep_high.raw", tmp_path)
    run_deck("drop_vector.sp", tmp_path)
    with pytest.raises(RawFileError, match=r"lacks contract vector\(s\): i\(vbw_vss\)$"):
        read_transient(tmp_path / "pstep_high.raw", CONTRACT)
