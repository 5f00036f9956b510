"""Summary of osdi_probe logs: per run, the time point attempts whose iterates ran away, by block.

usage: python3 tools/probe_report.py RUN_DIR...   (each RUN_DIR holds a probe.log and ngspice's run.log)

An attempt counts once, under the blocks (the instance path's level below the half, such as cp, core or lsu,
with the level shifter split into its latches and its output stages) whose devices saw terminal voltages beyond
+/-20 V in it; 'big' counts the attempts that went beyond 100 V, 'rejected' those that the simulator cut back,
'nonfinite' the logged evaluations with NaN or infinite voltages or results (the probe logs the first 5). A run
that stopped shows the time ngspice printed.
"""
import collections
import pathlib
import re
import sys


def block(instance):
    parts = instance.split('.')
    if len(parts) < 4 or parts[1] != 'xdut':
        return instance
    name = parts[3]
    if name == 'xlsu' and len(parts) > 5:
        return 'lsu.latch' if parts[5] == 'xlatch' else 'lsu.out'
    return name[1:]


def report(run):
    attempts = collections.OrderedDict()
    ends = {}
    nonfinite = 0
    for line in (run / 'probe.log').read_text(errors='replace').splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == 'WILD' and len(f) == 4:
            t = f[1][2:]
            a = attempts.setdefault(t, [set(), 0.0])
            a[0].add(block(f[2]))
            a[1] = max(a[1], float(f[3]))
        elif f[0] == 'END' and len(f) == 7:
            ends[f[1][2:]] = f[3]
        elif f[0] == 'NONFINITE':
            nonfinite += 1
    log = (run / 'run.log').read_text(errors='replace') if (run / 'run.log').exists() else ''
    stop = re.search(r'Timestep too small; time = ([-+.0-9eE]+)', log)
    by = collections.Counter('+'.join(sorted(a[0])) for a in attempts.values())
    big = sum(1 for a in attempts.values() if a[1] > 100)
    rejected = sum(1 for t in attempts if ends.get(t) == 'rejected')
    print(f"{run.name}: attempts {len(attempts)}, big {big}, rejected {rejected}, nonfinite {nonfinite}, "
          f"stop {stop.group(1) if stop else 'none'}; " + ', '.join(f'{k} {v}' for k, v in by.most_common()))
    return len(attempts), big


if __name__ == '__main__':
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    total = [0, 0]
    for d in sys.argv[1:]:
        n, b = report(pathlib.Path(d))
        total[0] += n
        total[1] += b
    print(f'all: attempts {total[0]}, big {total[1]} in {len(sys.argv) - 1} runs')
