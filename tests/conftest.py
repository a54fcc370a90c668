import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILT_CELLS = ["at_einvp_1", "at_mux2i_1"]


@pytest.fixture
def root():
    return ROOT
