import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# cells whose stick step is quick enough to run again in a test
BUILT_CELLS = ["at_einvp_1", "at_mux2i_1"]
SINGLE_CELLS = BUILT_CELLS + ["at_dfxtp_ov_1"]
DOUBLE_CELLS = ["at_mux4_2"]
ALL_CELLS = SINGLE_CELLS + DOUBLE_CELLS


@pytest.fixture
def root():
    return ROOT
