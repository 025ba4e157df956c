import os
import shutil
import tempfile

from sail_sizer import spice


def pytest_configure(config):
    config.addinivalue_line("markers", "xdist_group(name): runs on the same xdist worker as the rest of its group")

    # each xdist worker takes its share of the cores for the pools of ngspice runs and sizing processes it starts,
    # and the commands run from the tests inherit it, so that the workers together use no more than make test gave
    count = os.environ.get("PYTEST_XDIST_WORKER_COUNT")
    if count is not None:
        os.environ[spice.WORKERS] = str(max(1, spice.cores() // int(count)))

    # the kit's PCell library writes and deletes a module of a fixed name in the temporary folder as it loads, so
    # two workers that load it at once race on that file; each worker and its commands get a folder of their own
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker is not None:
        folder = tempfile.mkdtemp(prefix=f"sail-sizer-{worker}-")
        config.worker_temporary = folder
        os.environ["TMPDIR"] = folder
        tempfile.tempdir = folder


def pytest_unconfigure(config):
    folder = getattr(config, "worker_temporary", None)
    if folder is not None:
        shutil.rmtree(folder, ignore_errors=True)
