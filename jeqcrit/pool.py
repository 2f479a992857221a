import multiprocessing
import multiprocessing.connection
import os
import signal
import time


class Interrupted(KeyboardInterrupt):
    def __init__(self, message, number=signal.SIGINT):
        super().__init__(message)
        self.signal = int(number)


class _Terminated(KeyboardInterrupt):
    pass


def cores():
    """The cores this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _child(target, job, sender):
    # The terminal sends Ctrl-C to every process of the group; only the
    # parent acts on it, and it ends the workers itself. The worker starts
    # with SIGINT blocked, so one that arrives while it starts is dropped here.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        result = ("result", target(job))
    except Exception as error:
        result = ("error", f"{type(error).__name__}: {error}")
    sender.send(result)
    sender.close()


def _ended_by(code):
    if code is None or code >= 0:
        return f"exit status {code}"
    try:
        return signal.Signals(-code).name
    except ValueError:
        return f"signal {-code}"


def _stop(running):
    for process, _ in running.values():
        process.terminate()
    for process, _ in running.values():
        process.join(5)
        if process.is_alive():
            process.kill()
            process.join()


def _raise_terminated(number, frame):
    raise _Terminated


def run(tasks, jobs, say=print):
    """Runs (function, job) pairs, each in a process of its own, jobs at a
    time, in the order given, with a line for each task that ends.

    A task that raises fails with its error, and one whose process dies fails
    with the signal that ended it; the others go on. An interrupt or a
    SIGTERM ends every worker and raises Interrupted, and nothing starts
    after it."""
    context = multiprocessing.get_context("spawn")
    results = [None] * len(tasks)
    waiting = list(range(len(tasks)))
    running = {}
    received = {}
    began = time.perf_counter()
    done, runs = 0, 0
    previous = signal.signal(signal.SIGTERM, _raise_terminated)
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                number = waiting.pop(0)
                receiver, sender = context.Pipe(duplex=False)
                process = context.Process(target=_child, args=(*tasks[number], sender))
                # an interrupt during the start reaches the parent once it is unblocked
                signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
                try:
                    process.start()
                finally:
                    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
                sender.close()
                running[number] = (process, receiver)

            # results are read as they come, so that a large one never
            # blocks its process on a full pipe
            handles = {}
            for number, (process, receiver) in running.items():
                handles[process.sentinel] = number
                if number not in received:
                    handles[receiver] = number
            for handle in multiprocessing.connection.wait(list(handles)):
                number = handles[handle]
                # a process and its pipe can be ready together, and the process was ended first
                if number not in running:
                    continue
                process, receiver = running[number]
                if handle is receiver:
                    try:
                        received[number] = receiver.recv()
                    except EOFError:
                        received[number] = None
                    continue
                process.join()
                if number not in received and receiver.poll():
                    try:
                        received[number] = receiver.recv()
                    except EOFError:
                        pass
                receiver.close()
                del running[number]
                job = tasks[number][1]
                kind, value = received.pop(number, None) or (None, None)
                if kind == "result":
                    results[number] = value
                elif kind == "error":
                    results[number] = {"error": value, "job": job}
                else:
                    results[number] = {"error": f"its worker was ended by {_ended_by(process.exitcode)}",
                                       "job": job}
                done += 1
                count = results[number].get("runs", 0)
                count = count.get("count", 0) if isinstance(count, dict) else count
                runs += count
                status = "crashed: " + results[number]["error"] if "error" in results[number] else f"{count} runs"
                if say:
                    say(f"[{done}/{len(tasks)}] {job.get('label') or _name(job)}: {status}; "
                        f"{runs} runs so far, {time.perf_counter() - began:.0f} s", flush=True)
    except KeyboardInterrupt as error:
        number = signal.SIGTERM if isinstance(error, _Terminated) else signal.SIGINT
        _stop(running)
        raise Interrupted(f"{signal.Signals(number).name} after {done} of {len(tasks)} jobs; {len(running)} "
                          f"running were ended and {len(waiting)} not started", number) from None
    finally:
        signal.signal(signal.SIGTERM, previous)
    return results


def _name(job):
    return os.path.basename(job.get("run_dir", "job"))
