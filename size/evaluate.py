# ==============================================================================
# evaluate.py -- sized netlists, decks and live ngspice sessions
# ==============================================================================

import math
import os
import re
import subprocess
import threading
import tomllib

from grid import GridError
from search import FAILED as search_failed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

import sys  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, 'measure'))
import loopgain  # noqa: E402

PDK_ROOT = os.environ.get('PDK_ROOT', '/opt/pdk')
PDK = os.environ.get('PDK', 'sky130A')
COMBINED = os.path.join(PDK_ROOT, PDK, 'libs.tech', 'combined')
CELL_LIBRARY = os.path.join(PDK_ROOT, PDK, 'libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

MIN_WIDTH = 0.42
MIN_LENGTH = 0.15


class EvaluationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration and corners
# ------------------------------------------------------------------------------

def read_config(path):
    with open(os.path.join(ROOT, path), 'rb') as handle:
        config = tomllib.load(handle)
    corners = {}
    with open(os.path.join(ROOT, config['include']), 'rb') as handle:
        limits = tomllib.load(handle)
    for corner in limits['corner']:
        corners[corner['name']] = corner
    return config['library']['cells'], config['library']['schematic'], corners


def moved_corner(corner, name, overrides):
    """A copy of a limits corner with its supply, temperature or vddd moved."""
    moved = dict(corner)
    moved['params'] = dict(corner.get('params', {}))
    for key, value in overrides.items():
        if key in ('vdd', 'temp'):
            moved[key] = value
        else:
            moved['params'][key] = value
    moved['name'] = name
    return moved


def file_tag(name):
    return re.sub(r'[^\w.]+', '_', name)


def header(corner, temp=None):
    process = corner['process']
    res = corner.get('res', 'nom')
    cap = corner.get('cap', 'nom')
    rescap = 'res_%s__cap_%s' % (res.replace('nom', 'typical'), cap.replace('nom', 'typical'))
    lines = ['* size-ota evaluation at %s' % corner['name']]
    lines += ['.param %s=%s' % (name, value) for name, value in
              (('MC_MM_SWITCH', 0), ('MC_PR_SWITCH', 0), ('corner_factor', 1),
               ('process_mc_factor', 1), ('mismatch_factor', 1))]
    files = ['continuous/parameters_fet_%s.spice' % process,
             'continuous/parameters_res_%s.spice' % res,
             'continuous/parameters_cap_%s.spice' % cap]
    files += ['continuous/models_%s.spice' % kind
              for kind in ('global', 'fet', 'bjt', 'diodes', 'resistors', 'capacitors')]
    files += ['corners/%s.spice' % process, 'corners/%s/specialized_cells.spice' % process,
              'rescap/%s.spice' % rescap, 'rescap/%s__lin.spice' % rescap]
    for name in files:
        path = os.path.join(COMBINED, name)
        if not os.path.isfile(path):
            raise EvaluationError('no kit file %s' % path)
        lines.append('.include %s' % path)
    lines.append('.option seed=1')
    lines.append('.temp %g' % (corner['temp'] if temp is None else temp))
    lines.append('.param vdd=%g' % corner['vdd'])
    for name, value in corner.get('params', {}).items():
        lines.append('.param %s=%g' % (name, value))
    return lines


# ------------------------------------------------------------------------------
# Leaf netlists with sized devices
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def leaf(path):
    """The subcircuit of one xschem netlist, one line a device."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise EvaluationError('%s: %s (run make netlists)' % (path, error.strerror))
    body = []
    for line in logical_lines(text):
        if line.startswith('**.subckt') or line.startswith('**.ends'):
            body.append(line[2:])
        elif line.strip() and not line.startswith('*') and line.strip().lower() != '.end':
            body.append(line)
    if not body or not body[0].lower().startswith('.subckt'):
        raise EvaluationError('%s: no subcircuit' % path)
    return body


def size_key(line, key):
    match = re.search(r'(?<=\s)%s=(\S+)' % key, line, re.IGNORECASE)
    return match


def sized_leaves(parameters, cells, schematic):
    """Leaf subcircuits with every grid device sized by a parameter.

    Returns the netlist lines and the schematic's own value of each parameter.
    """
    leaves = {cell: leaf(os.path.join(ROOT, schematic.format(cell=cell))) for cell in cells}
    start = {}
    for parameter in parameters:
        found = []
        for cell, device, key in parameter.devices:
            if cell not in leaves:
                raise GridError('%s: cell %s is not in the library' % (parameter.name, cell))
            lines = leaves[cell]
            index = next((number for number, line in enumerate(lines)
                          if line.split()[0].upper() == device), None)
            if index is None:
                raise GridError('%s: no device %s in %s' % (parameter.name, device, cell))
            match = size_key(lines[index], key)
            if not match:
                raise GridError('%s: %s.%s has no %s' % (parameter.name, cell, device, key))
            found.append(float(match.group(1)))
            check_fit(parameter, lines[index], key)
            lines[index] = lines[index][:match.start()] + '%s={%s}' % (key, parameter.name) \
                + lines[index][match.end():]
        if len(set(found)) > 1:
            raise GridError('%s: the devices differ in the schematic (%s)' % (parameter.name, found))
        start[parameter.name] = found[0]
    text = []
    for cell in cells:
        text += ['* %s' % cell] + leaves[cell] + ['']
    return text, start


def check_fit(parameter, line, key):
    if key == 'W':
        match = size_key(line, 'nf')
        fingers = float(match.group(1)) if match else 1.0
        if parameter.low / fingers < MIN_WIDTH - 1e-9:
            raise GridError('%s: minimum W of %g over %g fingers is below %g um a finger'
                            % (parameter.name, parameter.low, fingers, MIN_WIDTH))
    if key == 'L' and parameter.low < MIN_LENGTH - 1e-9:
        raise GridError('%s: minimum L below %g um' % (parameter.name, MIN_LENGTH))


def standard_cells(lines):
    """The kit's digital cells that the leaves call, with the cells they call."""
    with open(CELL_LIBRARY) as handle:
        library = logical_lines(handle.read())
    bodies, name = {}, None
    for line in library:
        fields = line.split()
        if fields and fields[0].lower() == '.subckt':
            name = fields[1]
            bodies[name] = []
        if name:
            bodies[name].append(line)
        if fields and fields[0].lower() == '.ends':
            name = None
    wanted, order = set(), []

    def visit(text):
        for line in text:
            for token in line.split():
                if token in bodies and token not in wanted:
                    wanted.add(token)
                    visit(bodies[token][1:])
                    order.append(token)
    visit([line for line in lines if line[:1] in 'xX'])
    return [line for cell in order for line in bodies[cell]]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def inline(path, done):
    """Deck lines without control blocks, each .include read once, in place."""
    path = os.path.normpath(path)
    if path in done:
        return []
    done.add(path)
    with open(path) as handle:
        lines = logical_lines(handle.read())
    out, control = [], False
    for line in lines[1:] if path.endswith('.sp') else lines:
        word = line.split()[0].lower() if line.split() else ''
        if word == '.control':
            control = True
        elif word == '.endc':
            control = False
        elif control or word == '.end' or line.startswith('*'):
            continue
        elif word == '.include':
            name = line.split(None, 1)[1].strip().strip('"')
            out += inline(os.path.join(os.path.dirname(path), name), done)
        elif line.strip():
            out.append(line)
    return out


def bench_lines():
    """The hold network of the loop bench and the gain bench in one circuit.

    The gain bench goes into a subcircuit of its own, so that its nodes keep
    their names under xgain, and its core gets a supply of its own so that the
    current of the OTA and boosters can be read apart from the bias.
    """
    done = set()
    loop = inline(os.path.join(ROOT, 'benches', 'loop.sp'), done)
    gain = inline(os.path.join(ROOT, 'benches', 'gain.sp'), done)
    core = [number for number, line in enumerate(gain) if re.match(r'xdut\s+vdda\s', line, re.I)]
    if len(core) != 1:
        raise EvaluationError('benches/gain.sp: expected one core instance "xdut vdda ..."')
    gain[core[0]] = re.sub(r'^(xdut\s+)vdda', r'\1vota', gain[core[0]], flags=re.I)
    gain.insert(core[0], 'vota vota 0 {vdd}')
    return loop + ['', '.subckt size_gain'] + gain + ['.ends size_gain', 'xgain size_gain']


def write_deck(path, corner, parameters, cells, schematic, values, nodesets=None, temp=None):
    leaves, start = sized_leaves(parameters, cells, schematic)
    lines = header(corner, temp)
    lines.append('.options sparse')
    lines += ['.param %s=%g' % (parameter.name, values[parameter.name]) for parameter in parameters]
    for index, (node, value) in enumerate(sorted((nodesets or {}).items())):
        lines.append('.param size_ns%d=%.6g' % (index, value))
        lines.append('.nodeset v(%s)={size_ns%d}' % (node, index))
    bench = bench_lines()
    lines += leaves + standard_cells(leaves + bench) + bench + ['.end']
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    return start


# ------------------------------------------------------------------------------
# Live ngspice
# ------------------------------------------------------------------------------

class Session:
    """One ngspice in pipe mode holding one corner's deck."""

    def __init__(self, deck, folder):
        self.deck = deck
        self.folder = folder
        self.process = None

    def start(self):
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, '.spiceinit'), 'w') as handle:
            handle.write(SPICEINIT)
        self.process = subprocess.Popen(
            ['stdbuf', '-oL', '-eL', 'ngspice', '-p', self.deck], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.run(['echo ready'])

    def run(self, commands):
        if self.process is None or self.process.poll() is not None:
            if self.process is not None:
                self.process = None
                raise EvaluationError('ngspice ended')
            self.start()
        self.process.stdin.write('\n'.join(commands) + '\necho @@done\n')
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                self.process = None
                raise EvaluationError('ngspice ended: %s' % ' | '.join(output[-5:]))
            if line.strip() == '@@done':
                return output
            output.append(line.rstrip('\n'))

    def close(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write('quit\n')
                self.process.stdin.flush()
                self.process.wait()
            except (BrokenPipeError, OSError):
                self.process.kill()
        self.process = None


def values_of(output):
    found = {}
    for line in output:
        if line.startswith('@@'):
            fields = line[2:].split()
            if len(fields) == 2:
                try:
                    found[fields[0]] = float(fields[1])
                except ValueError:
                    pass
    return found


# ------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------

# The core and its fixtures are symmetric, so the level with OUTP at 1.10 V
# and OUTN at 0.60 V also stands for its mirror image. Holding the gain
# fixture there throughout keeps every analysis near the nodesets.
LEVEL = 0.5
HOLD_LEVEL = 'alter @v.xgain.vlevel[dc] = %g' % LEVEL
LOWEST_HZ = 1e3


def headroom_probe(device, cell_path, model):
    name = '@m.xgain.xdut.xopen.%s.%s.m%s' % (cell_path, device.lower(), model)
    return 'abs(%s[vds]) - abs(%s[vdsat])' % (name, name)


def device_models(cells, schematic):
    models = {}
    for cell in cells:
        for line in leaf(os.path.join(ROOT, schematic.format(cell=cell))):
            fields = line.split()
            if fields[0][:1] in 'xX':
                model = next((token for token in fields if token.startswith('sky130_fd_pr__')), None)
                if model:
                    models[(cell, fields[0].upper())] = model.lower()
    return models


def core_paths():
    """Instance of each leaf inside ota_gb_open."""
    paths, inside = {}, False
    for line in inline(os.path.join(ROOT, 'spice', 'ota_gb.spice'), set()):
        fields = line.split()
        if fields[0].lower() == '.subckt':
            inside = fields[1].lower() == 'ota_gb_open'
        elif fields[0].lower() == '.ends':
            inside = False
        elif inside and fields[0][:1] in 'xX':
            paths[fields[-1].lower()] = fields[0].lower()
    return paths


class Corner:
    """Commands and figures of one corner; search sweeps are coarser."""

    def __init__(self, corner, spec, models, paths):
        self.corner = corner
        self.spec = spec
        self.probes = []
        self.headroom_devices = []
        for cell, device in spec.headroom:
            if device == '*':
                found = sorted(name for (owner, name), model in models.items()
                               if owner == cell and 'fet_' in model)
                if not found:
                    raise GridError('headroom: no transistor in %s' % cell)
            elif (cell, device) not in models:
                raise GridError('headroom: no device %s in %s' % (device, cell))
            else:
                found = [device]
            for name in found:
                self.headroom_devices.append('%s.%s' % (cell, name))
                self.probes.append(headroom_probe(name, paths[cell], models[(cell, name)]))
        self.fold = []
        for cell, device in spec.fold or ():
            if (cell, device) not in models:
                raise GridError('fold: no device %s in %s' % (device, cell))
            self.fold.append('abs(@m.xgain.xdut.xopen.%s.%s.m%s[id])'
                             % (paths[cell], device.lower(), models[(cell, device)]))

    def first(self, sizes):
        lines = ['destroy all']
        lines += ['alterparam %s=%.9g' % item for item in sizes.items()]
        lines += ['reset', HOLD_LEVEL]

        # output level, current and headroom
        lines += ['op', 'let size_vop = v(xgain.outp)', 'let size_von = v(xgain.outn)',
                  'let size_cur = -i(v.xgain.vota)',
                  'echo @@vop $&size_vop', 'echo @@von $&size_von', 'echo @@cur $&size_cur']
        for number, probe in enumerate(self.probes):
            lines += ['let size_h = %s' % probe, 'echo @@head%d $&size_h' % number]
        if self.fold:
            lines += ['let size_fold = %s/%s' % tuple(self.fold), 'echo @@fold $&size_fold']
        return lines

    def rest(self, folder, fine=False):
        sweep = 'dec %d 1 10G' % (20 if fine else 10)
        noise_sweep = 'dec %d 1k 10g' % (20 if fine else 10)

        # Middlebrook probe as in the loop bench; the first sweep also holds
        # the gain bench's 1 Hz point
        lines = ['alter @vprbp[acmag] = 0.5', 'alter @vprbn[acmag] = 0.5', 'alter @vprbn[acphase] = 180',
                 'ac %s' % sweep,
                  'let size_g = real(db(v(xgain.outp) - v(xgain.outn)) - db(v(xgain.inp) - v(xgain.inn)))',
                  'let size_g1 = size_g[0]', 'echo @@gain $&size_g1',
                  'let tv = -(v(op) - v(on))/(v(outp) - v(outn))',
                  'wrdata %s tv' % os.path.join(folder, 'tv.txt'),
                  'alter @vprbp[acmag] = 0', 'alter @vprbn[acmag] = 0',
                  'alter @iprbp[acmag] = 0.5', 'alter @iprbn[acmag] = 0.5', 'alter @iprbn[acphase] = 180',
                  'ac %s' % sweep,
                  'let ti = (i(vprbp) - i(vprbn))/(1 - (i(vprbp) - i(vprbn)))',
                  'wrdata %s ti' % os.path.join(folder, 'ti.txt'),
                  'alter @iprbp[acmag] = 0', 'alter @iprbn[acmag] = 0', 'destroy all']

        # hold noise at the noise temperature, as in the noise bench
        lines += ['option temp=%g' % self.spec.noise_temp,
                  'alter @vtapcm[acmag] = 1',
                  'noise v(outp, outn) vtapcm %s' % noise_sweep,
                  'let size_noise = onoise_total',
                  'echo @@noise $&size_noise', 'destroy all']
        return lines

    @staticmethod
    def level_reached(output):
        found = values_of(output)
        vop, von = found.get('vop'), found.get('von')
        return vop is not None and von is not None and abs(vop - von - LEVEL) <= 1e-3 \
            and all(0.579 <= value <= 1.121 for value in (vop, von))

    def run(self, session, sizes, fine=False):
        """Figures of one point; none past an operating point off its level."""
        output = session.run(self.first(sizes))
        if not self.level_reached(output):
            return {}
        output += session.run(self.rest(session.folder, fine))
        return self.figures(output, session.folder)

    def figures(self, output, folder):
        found = values_of(output)
        figures = {}
        level = self.level_reached(output)
        heads = [found.get('head%d' % number) for number in range(len(self.probes))]
        if level:
            if 'gain' in found:
                figures['gain_db'] = found['gain']
            if all(value is not None for value in heads):
                figures['headroom_mv'] = 1000 * min(heads)
            if 'cur' in found:
                figures['current_ma'] = 1000 * found['cur']
            if 'fold' in found:
                figures['fold_ratio'] = found['fold']

        try:
            frequency, tv = loopgain.read_response(os.path.join(folder, 'tv.txt'))
            _, ti = loopgain.read_response(os.path.join(folder, 'ti.txt'))
            kept = frequency >= LOWEST_HZ * (1 - 1e-9)
            margin, crossover = loopgain.phase_margin(frequency[kept], loopgain.middlebrook(tv, ti)[kept])
            if crossover is not None:
                figures['pm_deg'] = float(margin)
                figures['fc_mhz'] = crossover / 1e6
                figures['tau_ns'] = 1e9 / (2 * math.pi * crossover)
        except (loopgain.LoopError, ValueError):
            pass
        for name in ('tv.txt', 'ti.txt'):
            path = os.path.join(folder, name)
            if os.path.exists(path):
                os.remove(path)

        if 'noise' in found and found['noise'] > 0:
            figures['noise_uv'] = 1e6 * found['noise'] / 2
        return figures


# ------------------------------------------------------------------------------
# Pool of workers
# ------------------------------------------------------------------------------

class Pool:
    """Workers, each with one live ngspice a corner, that cost grid points."""

    def __init__(self, folder, decks, corners, parameters, bounds, cost, workers, log=None):
        self.folder = folder
        self.corners = corners
        self.parameters = parameters
        self.bounds = bounds
        self.cost = cost
        self.workers = workers
        self.log = log
        self.sessions = [{name: Session(decks[name], os.path.join(folder, 'w%d_%s' % (worker, file_tag(name))))
                          for name in decks} for worker in range(workers)]
        self.failures = 0
        self.lock = threading.Lock()

    def sizes(self, point):
        return {parameter.name: parameter.values[index] for parameter, index in zip(self.parameters, point)}

    def figures(self, worker, point, limit=math.inf, fine=False):
        """Figures of each corner in order until the cost passes `limit`."""
        results = []
        for name, corner in self.corners:
            session = self.sessions[worker][name]
            try:
                figures = corner.run(session, self.sizes(point), fine)
            except EvaluationError as error:
                if self.log:
                    self.log('worker %d, %s: %s' % (worker, name, error))
                figures = {}
            results.append((name, figures))
            if self.cost([figures for _, figures in results], self.bounds) > limit:
                break
            if any(bound.figure not in figures for bound in self.bounds):
                break
        return results

    def batch(self, points, limits):
        answers = [None] * len(points)
        queue = list(range(len(points)))

        def work(worker):
            while True:
                with self.lock:
                    if not queue:
                        return
                    index = queue.pop(0)
                try:
                    results = self.figures(worker, points[index], limits[index])
                except Exception as error:
                    if self.log:
                        self.log('worker %d: %s' % (worker, error))
                    results = [(name, {}) for name, _ in self.corners]
                value = self.cost([figures for _, figures in results], self.bounds)
                complete = len(results) == len(self.corners) or value >= search_failed
                missing = ['%s %s' % (name, bound.figure) for name, figures in results
                           for bound in self.bounds if bound.figure not in figures]
                if missing:
                    with self.lock:
                        self.failures += 1
                    if self.log:
                        self.log('no figure at %s: %s' % (points[index], ', '.join(sorted(set(missing)))))
                answers[index] = (value, complete)

        threads = [threading.Thread(target=work, args=(worker,)) for worker in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        return answers

    def close(self):
        for sessions in self.sessions:
            for session in sessions.values():
                session.close()


def operating_point(deck, folder):
    """Node voltages of a deck's operating point, for its nodesets."""
    session = Session(deck, folder)
    try:
        output = session.run([HOLD_LEVEL, 'op', 'print all'])
    finally:
        session.close()
    nodes = {}
    for line in output:
        match = re.match(r'^\s*(\S+)\s+=\s+(%s)\s*$' % r'[-+]?\d[\d.]*(?:[eE][-+]?\d+)?', line)
        if match and '#' not in match.group(1):
            name = match.group(1)
            name = name[2:-1] if name.startswith('v(') and name.endswith(')') else name
            nodes[name] = float(match.group(2))
    if not nodes:
        raise EvaluationError('%s: no operating point' % deck)
    return nodes

