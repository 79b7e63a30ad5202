"""Solver choice of the batch runs"""

from kahti.spice import uses_klu


def test_transient_takes_klu():
    assert uses_klu(["v1 a 0 1", ".option method=trap"], ["tran 1p 1n", "wrdata out.txt v(a)"])


def test_noise_keeps_sparse():
    assert not uses_klu(["v1 a 0 dc 0 ac 1"], ["noise v(a) v1 lin 1 1e6 1e6 1", "print all"])
    assert not uses_klu([".noise v(a) v1 lin 1 1e6 1e6 1"], ["tran 1p 1n"])


def test_other_analyses_keep_sparse():
    assert not uses_klu(["v1 a 0 1"], ["ac lin 1 1meg 1meg"])
    assert not uses_klu(["v1 a 0 1"], ["dc v1 0 1 0.1"])
