# the repository root on the import path for the tests

import pytest


@pytest.fixture(scope="session")
def open_loop_command(tmp_path_factory):
    """The lane model's open-loop testbench in Verilator, built once for every module that drives it."""
    from flexreach import model

    sources = [model.ROOT / path for path in model.MODEL_SOURCES]
    sources += [model.ROOT / "rtl/pi_decoder.sv", model.ROOT / "model/tb/open_loop_tb.sv"]
    return model.build(tmp_path_factory.mktemp("open_loop_build"), top="open_loop_tb", sources=sources)
