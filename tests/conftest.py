import pytest


# Every Verilator build of the session goes into this folder, so that Verilator's library is compiled once.
@pytest.fixture(scope="session")
def verilator_objects(tmp_path_factory):
    return str(tmp_path_factory.mktemp("verilator"))
