import pytest

from cimeta import build


@pytest.fixture(scope="session")
def fresh_build(tmp_path_factory):
    """Every cell's layout and the LEF, built once from the committed sources for the tests that share them."""
    folder = tmp_path_factory.mktemp("build")
    build.main(["--build", str(folder)])
    return folder
