import os

from sail_sizer import spice


def pytest_configure(config):
    config.addinivalue_line("markers", "xdist_group(name): runs on the same xdist worker as the rest of its group")

    # each xdist worker takes its share of the cores for the pools of ngspice runs and sizing processes it starts,
    # and the commands run from the tests inherit it, so that the workers together use no more than make test gave
    count = os.environ.get("PYTEST_XDIST_WORKER_COUNT")
    if count is not None:
        os.environ[spice.WORKERS] = str(max(1, spice.cores() // int(count)))
