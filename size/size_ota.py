#!/usr/bin/env python3
# ==============================================================================
# size_ota.py -- grid sizing of the gain-boosted OTA core
# ==============================================================================

import argparse
import math
import os
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import evaluate  # noqa: E402
import grid  # noqa: E402
import search  # noqa: E402

ROOT = evaluate.ROOT
SHOWN = ('gain_db', 'headroom_mv', 'current_ma', 'fold_ratio', 'pm_deg', 'fc_mhz', 'tau_ns', 'noise_uv')


def arguments(argv):
    parser = argparse.ArgumentParser(description='Grid sizing of ota, boostp and boostn')
    parser.add_argument('--grid', default='size/grid.txt')
    parser.add_argument('--spec', default='size/spec.txt')
    parser.add_argument('--config', default='signoff/keen-hold.toml')
    parser.add_argument('--budget', type=int, default=480, help='cost evaluations in all')
    parser.add_argument('--anneal-share', type=float, default=0.6)
    parser.add_argument('--workers', type=int, default=8)
    parser.add_argument('--seed', type=int, default=1)
    parser.add_argument('--work', default='build/size')
    parser.add_argument('--record', default='doc/records/size_ota.txt')
    parser.add_argument('--command', default='python3 size/size_ota.py')
    return parser.parse_args(argv)


class Log:
    def __init__(self, path):
        self.handle = open(path, 'w')
        self.start = time.time()
        self.lock = threading.Lock()

    def __call__(self, text):
        line = '%7.1f s  %s' % (time.time() - self.start, text)
        with self.lock:
            self.handle.write(line + '\n')
            self.handle.flush()
            sys.stderr.write(line + '\n')


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def figure_table(title, results):
    width = max([len('corner')] + [len(name) for name, _ in results])
    lines = [title, '  %-*s' % (width, 'corner') + ''.join('%13s' % name for name in SHOWN)]
    for name, figures in results:
        cells = ''.join('%13s' % ('%.4g' % figures[key] if key in figures else '-') for key in SHOWN)
        lines.append('  %-*s' % (width, name) + cells)
    return lines


def write_record(path, options, lines):
    header = ['# %s' % options.command,
              'grid      %s' % options.grid,
              'spec      %s' % options.spec,
              'seed      %d' % options.seed,
              'budget    %d evaluations, %d workers, anneal share %.2f'
              % (options.budget, options.workers, options.anneal_share)]
    with open(os.path.join(ROOT, path), 'w') as handle:
        handle.write('\n'.join(header + lines) + '\n')


def listing(path):
    with open(os.path.join(ROOT, path)) as handle:
        return ['  ' + line for line in handle.read().splitlines() if line.split('#', 1)[0].strip()]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(options, log):
    parameters = grid.read_grid(os.path.join(ROOT, options.grid))
    spec = grid.read_spec(os.path.join(ROOT, options.spec))
    cells, schematic, limits = evaluate.read_config(options.config)
    corners = {}
    for name in spec.corners:
        base, overrides = grid.corner_variant(name, options.spec)
        if base not in limits:
            raise grid.GridError('%s: no corner %s in the limits' % (options.spec, base))
        corners[name] = evaluate.moved_corner(limits[base], name, overrides)

    work = os.path.join(ROOT, options.work)
    os.makedirs(work, exist_ok=True)
    _, schematic_values = evaluate.sized_leaves(parameters, cells, schematic)
    start = []
    for parameter in parameters:
        value = schematic_values[parameter.name]
        start.append(int(np.argmin([abs(value - option) for option in parameter.values])))
    start = tuple(start)
    start_values = {p.name: p.values[i] for p, i in zip(parameters, start)}

    # decks, each with nodesets from its own operating point at the start
    decks = {}

    def prepare(name):
        corner = corners[name]
        tag = evaluate.file_tag(name)
        plain = os.path.join(work, '%s_plain.sp' % tag)
        evaluate.write_deck(plain, corner, parameters, cells, schematic, start_values)
        nodes = evaluate.operating_point(plain, os.path.join(work, 'op_%s' % tag))
        decks[name] = os.path.join(work, '%s.sp' % tag)
        evaluate.write_deck(decks[name], corner, parameters, cells, schematic, start_values, nodes)
        log('deck %s: %d nodesets' % (name, len(nodes)))

    threads = [threading.Thread(target=prepare, args=(name,)) for name in spec.corners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    missing = [name for name in spec.corners if name not in decks]
    if missing:
        raise evaluate.EvaluationError('no operating point at %s' % ', '.join(missing))

    models = evaluate.device_models(cells, schematic)
    paths = evaluate.core_paths()
    order = [(name, evaluate.Corner(corners[name], spec, models, paths)) for name in spec.corners]
    pool = evaluate.Pool(work, decks, order, parameters, spec.bounds, search.cost, options.workers, log)
    try:
        return search_and_report(options, parameters, spec, pool, start, schematic_values, log)
    finally:
        pool.close()


def timed_figures(pool, point, log, label):
    began = time.time()
    results = pool.figures(0, point, fine=True)
    log('%s: %.1f s for %d corners' % (label, time.time() - began, len(results)))
    return results


def corner_times(pool, point, log):
    """Seconds of one search evaluation at each corner on one worker."""
    times = []
    for name, corner in pool.corners:
        session = pool.sessions[0][name]
        began = time.time()
        corner.run(session, pool.sizes(point))
        times.append((name, time.time() - began))
    log('one evaluation: %s' % ', '.join('%s %.1f s' % item for item in times))
    return times


def search_and_report(options, parameters, spec, pool, start, schematic_values, log):
    counts = [len(parameter.values) for parameter in parameters]
    rng = np.random.default_rng(options.seed)
    began = time.time()

    start_figures = timed_figures(pool, start, log, 'start')
    start_cost = search.cost([figures for _, figures in start_figures], spec.bounds)
    times = corner_times(pool, start, log)

    budget = search.Budget(pool.batch, options.budget)
    anneal_count = int(round(options.anneal_share * options.budget))
    search.anneal(budget, start, counts, anneal_count, rng, batch=options.workers, log=log)
    if budget.best is None:
        raise evaluate.EvaluationError('annealing found no point with every figure')
    anneal_point, anneal_cost = budget.best
    anneal_used = budget.used
    point, value = search.pattern_search(budget, anneal_point, counts, log=log)
    if budget.best[1] < value:
        point, value = budget.best

    final = timed_figures(pool, point, log, 'proposal')
    final_cost = search.cost([figures for _, figures in final], spec.bounds)

    lines = ['result    proposal, cost %.4g at the search resolution, %.4g at the bench resolution'
             % (value, final_cost),
             'run       %d evaluations (%d in annealing), %d failed to give every figure, %.0f s'
             % (budget.used, anneal_used, pool.failures, time.time() - began),
             'speed     one evaluation on one worker: %s'
             % ', '.join('%s %.1f s' % item for item in times),
             'source    schematic netlists of build/xschem, sized copies in %s' % options.work,
             'method    gain, headroom and current at OUTP 1.10 V and OUTN 0.60 V (the mirror',
             '          level is the same by symmetry), loop and hold noise of the hold network;',
             '          the search sweeps 10 points a decade, the figures below 20 as the benches',
             '',
             'Cost after each stage',
             '  %-22s %.4g' % ('schematic', start_cost),
             '  %-22s %.4g' % ('adaptive annealing', anneal_cost),
             '  %-22s %.4g' % ('pattern search', value),
             '',
             'Proposal (um, or fingers for nf)',
             '  %-24s %10s %10s   %s' % ('parameter', 'schematic', 'proposal', 'grid')]
    for parameter, index in zip(parameters, point):
        devices = ', '.join('.'.join(device) for device in parameter.devices)
        lines.append('  %-24s %10g %10g   (%g, %g, %g)  %s'
                     % (parameter.name, schematic_values[parameter.name], parameter.values[index],
                        parameter.low, parameter.high, parameter.step, devices))
    lines += ['']
    lines += ['Bounds (figure, sense, bound, weight)'] + listing(options.spec)
    lines += ['']
    lines += figure_table('Figures of the schematic sizes (bench resolution, noise at %g C)'
                          % spec.noise_temp, start_figures)
    lines += ['']
    lines += figure_table('Figures of the proposal (bench resolution, noise at %g C)'
                          % spec.noise_temp, final)
    return lines


def main(argv):
    options = arguments(argv)
    work = os.path.join(ROOT, options.work)
    os.makedirs(work, exist_ok=True)
    log = Log(os.path.join(work, 'log.txt'))
    try:
        lines = run(options, log)
    except (grid.GridError, evaluate.EvaluationError, OSError) as error:
        write_record(options.record, options, ['result    failed: %s' % error])
        sys.stderr.write('size-ota: %s\n' % error)
        return 1
    write_record(options.record, options, lines)
    log('record written to %s' % options.record)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
