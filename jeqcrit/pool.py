import concurrent.futures
import multiprocessing
import os


def _run(target, job):
    os.environ["OMP_NUM_THREADS"] = "1"
    return target(job)


def run(tasks, jobs):
    """Runs (function, job) pairs, one process per task, jobs at a time."""
    context = multiprocessing.get_context("spawn")
    results = [None] * len(tasks)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context,
                                                max_tasks_per_child=1) as pool:
        futures = {pool.submit(_run, target, job): number for number, (target, job) in enumerate(tasks)}
        for future in concurrent.futures.as_completed(futures):
            number = futures[future]
            try:
                results[number] = future.result()
            except Exception as error:
                results[number] = {"error": f"{type(error).__name__}: {error}", "job": tasks[number][1]}
    return results
