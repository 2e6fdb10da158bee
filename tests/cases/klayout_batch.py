# Several klayout scripts in turn in one klayout process, for the tests (klayout_batch in tests/conftest.py):
# klayout -zz -r tests/cases/klayout_batch.py -rd jobs=JOBS.json -rd results=RESULTS.json
import contextlib
import io
import json
import os
import runpy
import traceback


def run_job(script, variables):
    stdout, stderr = io.StringIO(), io.StringIO()
    code = 0
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            runpy.run_path(script, init_globals=dict(variables), run_name="__main__")
        except SystemExit as stop:
            if isinstance(stop.code, int):
                code = stop.code
            elif stop.code is not None:
                print(stop.code, file=stderr)
                code = 1
        except Exception:
            traceback.print_exc(file=stderr)
            code = 1
    return {"returncode": code, "stdout": stdout.getvalue(), "stderr": stderr.getvalue()}


with open(jobs) as handle:  # noqa: F821
    listing = json.load(handle)
found = [run_job(job["script"], job["variables"]) for job in listing]

partial = results + ".partial"  # noqa: F821
with open(partial, "w") as handle:
    json.dump(found, handle)
os.replace(partial, results)  # noqa: F821
