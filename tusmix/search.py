"""One trim search of tusmix_cal in Icarus, its comparator following a model."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb

from tusmix.model import ModelError, from_dict, to_dict

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tusmix_cal.sv"
TOPLEVEL = "tusmix_cal"
SEED = 1


class SearchError(RuntimeError):
    pass


def build(folder):
    from cocotb_tools.runner import get_runner
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not RTL.is_file():
        raise SearchError(f"{RTL}: no RTL")
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise SearchError(f"Icarus build failed ({error!r}); see {folder / 'build.log'}") from None
    return runner


def run(runner, folder, module, env, name):
    """Run the cocotb tests of `module` on a build; returns the outcome of each test by name."""
    folder = Path(folder).resolve()
    results = folder / f"{name}.xml"
    results.unlink(missing_ok=True)

    # Under pytest the runner exits the interpreter on a failed test, so we
    # hide pytest's variable for the call and judge the results file here. The
    # simulator's Python gets our sys.path, which needs the project's root.
    hidden = os.environ.pop("PYTEST_CURRENT_TEST", None)
    sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(results), seed=SEED, extra_env=env, log_file=folder / f"{name}.log")
    except (Exception, SystemExit) as error:
        raise SearchError(f"simulation failed ({error!r}); see {folder / name}.log") from None
    finally:
        sys.path.remove(str(ROOT))
        if hidden is not None:
            os.environ["PYTEST_CURRENT_TEST"] = hidden
    return read_outcomes(results)


def read_outcomes(path):
    """Test name to 'passed', 'failed' or 'skipped', from a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no results file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SearchError(f"{path}: unreadable results ({error})") from None
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SearchError(f"{path}: a test case without a name")
        if case.find("skipped") is not None:
            outcomes[name] = "skipped"
        elif case.find("failure") is not None or case.find("error") is not None:
            outcomes[name] = "failed"
        else:
            outcomes[name] = "passed"
    if not outcomes:
        raise SearchError(f"{path}: no test cases")
    return outcomes


def search(model, folder):
    """Run one search of the RTL with `model` behind the comparator; returns the code CAL falling leaves."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model_file = folder / "sar_model.json"
    result_file = folder / "sar_search.json"
    model_file.write_text(json.dumps(to_dict(model)))
    result_file.unlink(missing_ok=True)

    runner = build(folder)
    outcomes = run(runner, folder, "tusmix.search", {"SAR_MODEL": str(model_file), "SAR_SEARCH_RESULT": str(result_file)},
                   "search")
    if outcomes.get("one_search") != "passed":
        raise SearchError(f"the search test {outcomes.get('one_search', 'did not run')}; see {folder / 'search.log'}")
    try:
        code = json.loads(result_file.read_text())["code"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SearchError(f"{result_file}: no result ({error})") from None
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise SearchError(f"{result_file}: code {code!r} out of range")
    return code


@cocotb.test()
async def one_search(dut):
    from tusmix.sar_bench import Bench

    try:
        model = from_dict(json.loads(Path(os.environ["SAR_MODEL"]).read_text()))
    except (KeyError, OSError, ValueError, ModelError) as error:
        raise AssertionError(f"no model for the search: {error}") from None
    bench = Bench(dut, model)
    await bench.power_up()
    code = await bench.search()
    assert bench.failures == 0 and bench.unknown == 0, f"{bench.failures} failures, {bench.unknown} unknown outputs"
    assert code is not None and bench.searches == 1, f"code {code} after {bench.searches} searches"
    Path(os.environ["SAR_SEARCH_RESULT"]).write_text(json.dumps({"code": code}))
