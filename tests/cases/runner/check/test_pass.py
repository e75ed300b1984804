# Stub module that passes


def test_sum():
    assert 1 + 1 == 2
