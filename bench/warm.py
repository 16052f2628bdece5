"""Per-net time of reduce_net in a warm process, printed as JSON for bench/bench.py."""

import argparse
import json
import statistics
import sys
import time


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spef")
    parser.add_argument("--order", type=int, required=True)
    parser.add_argument("--pin-cap", action="append", default=[], metavar="PIN=FF")
    parser.add_argument("--repeat", type=int, default=3)
    args = parser.parse_args()

    from werom.errors import WeromError
    from werom.reduce import reduce_net
    from werom.spef import read_spef

    caps = {name: float(value) for name, _, value in (item.partition("=") for item in args.pin_cap)}

    start = time.perf_counter()
    parsed = read_spef(args.spef)
    circuits = [parsed.circuit(name, caps)[0] for name in parsed.net_names()]
    read_seconds = time.perf_counter() - start

    def reduce(circuit):
        try:
            net = reduce_net(circuit, args.order)
        except WeromError as error:
            return str(error)
        failed = [function.name for function in net.functions if function.check is not None and not function.check.passed]
        return f"moment check failed for {', '.join(failed)}" if failed else None

    # the smallest net first, so that imports and first calls are paid before the clock runs
    reduce(min(circuits, key=lambda circuit: len(circuit.resistors) + len(circuit.capacitors)))

    times = {circuit.name: [] for circuit in circuits}
    failures = {}
    for _ in range(args.repeat):
        for circuit in circuits:
            start = time.perf_counter()
            failure = reduce(circuit)
            times[circuit.name].append(time.perf_counter() - start)
            if failure:
                failures[circuit.name] = failure

    per_net = {name: statistics.median(values) for name, values in times.items()}
    json.dump({
        "read_seconds": read_seconds,
        "nets": len(per_net),
        "total_seconds": sum(per_net.values()),
        "mean_seconds": statistics.mean(per_net.values()),
        "max_seconds": max(per_net.values()),
        "failures": failures,
    }, sys.stdout)


if __name__ == "__main__":
    main()
