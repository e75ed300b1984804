# Stub module that cannot be imported

import no_such_module_for_the_runner_stub


def test_sum():
    assert 1 + 1 == 2
