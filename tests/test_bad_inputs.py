import pytest

from test_cli_errors import nipsizer, refused


# argument errors

@pytest.mark.parametrize("words, message", [
    (["size", "tia", "--jobs", "x"], "argument --jobs: invalid int value: 'x'"),
    (["tile"], "the following arguments are required: cell"),
    ([], "the following arguments are required: command"),
])
def test_argument_errors_take_one_line(words, message):
    line = refused(nipsizer(*words), message)
    assert line.startswith(f"nipsizer: {message}")


def test_help_still_works():
    done = nipsizer("size", "--help")
    assert done.returncode == 0 and done.stdout.startswith("usage: nipsizer size")
