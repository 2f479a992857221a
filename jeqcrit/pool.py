import concurrent.futures
import multiprocessing
import os
import time


def _run(target, job):
    os.environ["OMP_NUM_THREADS"] = "1"
    return target(job)


def run(tasks, jobs, say=print):
    """Runs (function, job) pairs, one process per task, jobs at a time, in
    the order given, with a line for each task that ends."""
    context = multiprocessing.get_context("spawn")
    results = [None] * len(tasks)
    began = time.perf_counter()
    done, runs = 0, 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context,
                                                max_tasks_per_child=1) as pool:
        futures = {pool.submit(_run, target, job): number for number, (target, job) in enumerate(tasks)}
        for future in concurrent.futures.as_completed(futures):
            number = futures[future]
            job = tasks[number][1]
            try:
                results[number] = future.result()
            except Exception as error:
                results[number] = {"error": f"{type(error).__name__}: {error}", "job": job}
            done += 1
            count = results[number].get("runs", 0)
            count = count.get("count", 0) if isinstance(count, dict) else count
            runs += count
            status = "crashed: " + results[number]["error"] if "error" in results[number] else f"{count} runs"
            if say:
                say(f"[{done}/{len(tasks)}] {job.get('label') or _name(job)}: {status}; "
                    f"{runs} runs so far, {time.perf_counter() - began:.0f} s", flush=True)
    return results


def _name(job):
    return os.path.basename(job.get("run_dir", "job"))
