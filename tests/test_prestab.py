# Preamp loop-gain probe tests
import pytest

from sisterpairdriver.command import BenchError
from sisterpairdriver.prestab import insert_probes

PREAMP = """* other cell
.subckt other a b
XR9 out_p b vss rsil w=2u l=32u m=1 b=0
.ends
.subckt preamp in_p in_n out_p out_n vb vdd vss vcg gate_p gate_n
XM1 cp gate_p vss vss sg13_lv_nmos w=800u l=0.13u ng=400 m=1
XM5 out_p vcg cp vss sg13_hv_nmos w=20u l=0.45u ng=2 m=320
XR1 cp fp vss rsil w=2u l=24u m=1 b=0
XR2 cn fn vss rsil w=2u l=24u m=1 b=0
XC1 fp gate_p cap_cmim w=52u l=52u m=1
.ends
"""


def test_probes_at_feedback_resistors():
    text = insert_probes(PREAMP)
    assert "XR1 probe_p fp vss rsil" in text
    assert "vprobep cp probe_p dc 0 ac 0" in text
    assert "iprobep 0 cp dc 0 ac 0" in text
    assert "XR2 probe_n fn vss rsil" in text
    assert "vproben cn probe_n dc 0 ac 0" in text
    # The cascode keeps its drain and source
    assert "XM5 out_p vcg cp vss" in text
    # Other cells keep their nets
    assert "XR9 out_p b vss rsil" in text


def test_no_preamp():
    with pytest.raises(BenchError, match="no preamp subcircuit"):
        insert_probes(".subckt other a b\n.ends\n")


def test_feedback_resistor_missing_or_doubled():
    with pytest.raises(BenchError, match="one rsil feedback resistor on cn .* found 0"):
        insert_probes(PREAMP.replace("XR2 cn fn", "XR2 fn fn"))
    doubled = PREAMP.replace("XC1 fp gate_p", "XR5 cp fq vss rsil w=2u l=24u m=1 b=0\nXC1 fp gate_p")
    with pytest.raises(BenchError, match="on cp in the preamp, found 2"):
        insert_probes(doubled)
