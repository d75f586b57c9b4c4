"""No process pool of the flow forks a threaded process (necsa/pool.py): every
ProcessPoolExecutor or multiprocessing pool made in necsa/ names its start method,
and the method is not fork; and the pool helper starts its workers by forkserver."""
import ast
import os

from necsa import ROOT, pool

POOLS = {"ProcessPoolExecutor", "Pool"}


def pools_without_a_safe_start(path) -> list:
    """(line, why) of every pool made in one file without mp_context/context from
    get_context("forkserver" or "spawn")."""
    out = []
    for node in ast.walk(ast.parse(path.read_text())):
        if not isinstance(node, ast.Call):
            continue
        name = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
        if name not in POOLS:
            continue
        ctx = next((k.value for k in node.keywords if k.arg in ("mp_context", "context")), None)
        ok = (isinstance(ctx, ast.Call) and getattr(ctx.func, "attr", getattr(ctx.func, "id", "")) == "get_context"
              and ctx.args and isinstance(ctx.args[0], (ast.Constant, ast.Name)))
        if ok and isinstance(ctx.args[0], ast.Constant):
            ok = ctx.args[0].value in ("forkserver", "spawn")
        elif ok:        # a name: the module constant it stands for
            ok = ctx.args[0].id == "START_METHOD" and pool.START_METHOD in ("forkserver", "spawn")
        if not ok:
            out.append((node.lineno, f"{name}() without a forkserver or spawn context"))
    return out


def test_no_pool_in_necsa_forks():
    bad = {str(p.relative_to(ROOT)): pools_without_a_safe_start(p) for p in (ROOT / "necsa").rglob("*.py")}
    assert not {k: v for k, v in bad.items() if v}, bad


def test_the_check_catches_a_forking_pool_and_passes_a_safe_one(tmp_path):
    f = tmp_path / "m.py"
    for src, n in (("from concurrent.futures import ProcessPoolExecutor\nProcessPoolExecutor(2)\n", 1),
                   ("import multiprocessing as mp\nmp.Pool(2)\n", 1),
                   ("import multiprocessing as mp\nfrom concurrent.futures import ProcessPoolExecutor\n"
                    "ProcessPoolExecutor(2, mp_context=mp.get_context('fork'))\n", 1),
                   ("import multiprocessing as mp\nfrom concurrent.futures import ProcessPoolExecutor\n"
                    "ProcessPoolExecutor(2, mp_context=mp.get_context('spawn'))\n", 0),
                   ("import multiprocessing as mp\nmp.Pool(2, context=mp.get_context('forkserver'))\n", 0)):
        f.write_text(src)
        assert len(pools_without_a_safe_start(f)) == n, src


def _env(key):
    return os.environ.get(key)


def test_the_helper_starts_workers_by_forkserver_with_the_callers_environment(monkeypatch):
    monkeypatch.setenv("NECSA_TIMING_STEP", "first/step")
    with pool.processes(1) as ex:
        assert ex._mp_context.get_start_method() == "forkserver"
        assert ex.submit(os.getpid).result() != os.getpid()
        assert ex.submit(_env, "NECSA_TIMING_STEP").result() == "first/step"
    # a later pool from the same process (the same forkserver) sees the step as it is now
    monkeypatch.setenv("NECSA_TIMING_STEP", "second/step")
    with pool.processes(1) as ex:
        assert ex.submit(_env, "NECSA_TIMING_STEP").result() == "second/step"
