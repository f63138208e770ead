import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree

from tarmix.search_harness import JOB_VARIABLE
from tarmix.tester import Settings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "trim_search.sv")
TOP = "trim_search"
CLOCK_UNITS = ("1ps", "1ps")


class SearchRunError(RuntimeError):
    pass


def require_iverilog():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SearchRunError(f"{tool} is not on the PATH")


def simulate(test_module, workdir, rising=True, extra_env=None, label="sim", module_dir=ROOT):
    """Build the RTL in Icarus and run a cocotb test module; returns the results file.

    cocotb passes the caller's sys.path to the simulator as PYTHONPATH, so the
    project root and the test module's folder are put on it first.
    """
    from cocotb_tools.runner import get_runner

    require_iverilog()
    for folder in (module_dir, ROOT):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    workdir = os.path.abspath(workdir)
    build_dir = os.path.join(workdir, f"{label}_build")
    results = os.path.join(workdir, f"{label}_results.xml")
    os.makedirs(workdir, exist_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     parameters={"RISING": 1 if rising else 0}, timescale=CLOCK_UNITS,
                     log_file=os.path.join(workdir, f"{label}_build.log"))
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=workdir,
                    results_xml=results, extra_env=dict(extra_env or {}), timescale=CLOCK_UNITS,
                    log_file=os.path.join(workdir, f"{label}.log"))
    except SystemExit as error:
        raise SearchRunError(f"Icarus or cocotb stopped with status {error.code}, see {workdir}") from None
    except Exception as error:
        raise SearchRunError(f"Icarus or cocotb failed: {error}") from error
    if not os.path.isfile(results):
        raise SearchRunError(f"cocotb wrote no results file {results}")
    return results


def read_results(path):
    """Names and outcomes of the test cases in a cocotb results file, as a list of (name, passed)."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SearchRunError(f"cannot read the results file {path}: {error}") from None
    cases = []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise SearchRunError(f"a test case without a name in {path}")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        cases.append((name, not failed))
    if not cases:
        raise SearchRunError(f"no test case in the results file {path}")
    return cases


def run_search(im2_map, settings=Settings(), workdir="build/search", paths=3, rising=True, load=None):
    """Run the RTL search around an IM2 map; returns the codes and the clocks it took.

    paths is the mask of one start (1 for I, 2 for Q, 3 for both) or a sequence
    of masks started one after the other. load gives the codes (I, Q) loaded
    before the first start.
    """
    passes = [paths] if isinstance(paths, int) else list(paths)
    if not passes or any(mask not in (1, 2, 3) for mask in passes):
        raise SearchRunError("each start must search path I (1), Q (2) or both (3)")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    job_path = os.path.join(workdir, "search_job.json")
    result_path = os.path.join(workdir, "search_result.json")
    if os.path.exists(result_path):
        os.remove(result_path)

    job = {"map": {name: getattr(im2_map, name) for name in im2_map.FIELDS},
           "settings": settings.to_dict(), "passes": passes,
           "load": list(load) if load is not None else None, "result": result_path}
    with open(job_path, "w") as handle:
        json.dump(job, handle, indent=1)

    results = simulate("tarmix.search_harness", workdir, rising=rising,
                       extra_env={JOB_VARIABLE: job_path}, label="search")
    failed = [name for name, passed in read_results(results) if not passed]
    if failed:
        raise SearchRunError(f"the cocotb search failed ({', '.join(failed)}), see {workdir}")
    try:
        with open(result_path) as handle:
            result = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise SearchRunError(f"cannot read the search result: {error}") from None
    return result
