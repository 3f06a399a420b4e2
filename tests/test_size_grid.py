# ==============================================================================
# test_size_grid.py -- tests of the sizing grid, spec and sized netlists
# ==============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'size'))

import evaluate  # noqa: E402
import grid  # noqa: E402

CASES = os.path.join(HERE, 'cases')
LEAF = 'tests/cases/size_{cell}.spice'


def write(tmp_path, text, name='grid.txt'):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ------------------------------------------------------------------------------
# Grid file
# ------------------------------------------------------------------------------

def test_grid_values_and_shared_devices(tmp_path):
    path = write(tmp_path, '# input pair\nota.XM1.W, ota.XM2.W = (12, 20, 2)  # matched\n'
                           'boostp.XM1.L = (0.15, 0.5, 0.05)\n')
    first, second = grid.read_grid(path)
    assert first.name == 'ota_xm1_w'
    assert first.devices == [('ota', 'XM1', 'W'), ('ota', 'XM2', 'W')]
    assert first.values == [12, 14, 16, 18, 20]
    assert len(second.values) == 8
    assert second.values[-1] == pytest.approx(0.5)


def test_garbled_grid_fails():
    with pytest.raises(grid.GridError, match=r'size_grid_garbled.txt:3'):
        grid.read_grid(os.path.join(CASES, 'size_grid_garbled.txt'))


@pytest.mark.parametrize('line, message', [
    ('ota.XM1.W = (60, 12, 2)', 'maximum must exceed'),
    ('ota.XM1.W = (12, 60, 5)', 'whole number of steps'),
    ('ota.XM1.W = (12, 60, 0)', 'step must be positive'),
    ('ota.XM1.W = (0, 60, 2)', 'minimum must be positive'),
    ('ota.XM1.nf = (1, 4, 2)', 'whole number of steps'),
    ('ota.XM1.nf = (1, 2, 0.5)', 'whole numbers only'),
    ('opamp.XM1.W = (12, 60, 2)', 'unknown cell'),
    ('ota.XM1.AD = (12, 60, 2)', 'unknown size'),
    ('ota.XM1.W, ota.XM2.L = (12, 60, 2)', 'share the size key'),
    ('ota.XM1.W = (12, 60)', 'expected'),
])
def test_bad_grid_line_fails(tmp_path, line, message):
    with pytest.raises(grid.GridError, match=message):
        grid.read_grid(write(tmp_path, line + '\n'))


def test_device_twice_fails(tmp_path):
    path = write(tmp_path, 'ota.XM1.W = (12, 60, 2)\nota.XM2.W, ota.xm1.W = (12, 60, 2)\n')
    with pytest.raises(grid.GridError, match='already on line 1'):
        grid.read_grid(path)


def test_empty_or_missing_grid_fails(tmp_path):
    with pytest.raises(grid.GridError, match='no parameter'):
        grid.read_grid(write(tmp_path, '# nothing\n'))
    with pytest.raises(grid.GridError):
        grid.read_grid(str(tmp_path / 'absent.txt'))


# ------------------------------------------------------------------------------
# Spec block
# ------------------------------------------------------------------------------

SPEC = """\
corners ss_85 tt
noise_temp 85
headroom ota.XM4 ota.XM6
gain_db  min 81  100
pm_deg   max 80  10
"""


def test_spec_reads():
    spec = grid.read_spec(os.path.join(HERE, '..', 'size', 'spec.txt'))
    assert spec.noise_temp == 85
    assert {bound.figure for bound in spec.bounds} == set(grid.FIGURES)


def test_spec_fields(tmp_path):
    spec = grid.read_spec(write(tmp_path, SPEC, 'spec.txt'))
    assert spec.corners == ['ss_85', 'tt']
    assert spec.headroom == [('ota', 'XM4'), ('ota', 'XM6')]
    assert [(b.figure, b.sense, b.bound, b.weight) for b in spec.bounds] == \
        [('gain_db', 'min', 81, 100), ('pm_deg', 'max', 80, 10)]


def test_fold_line(tmp_path):
    text = SPEC.replace('headroom', 'fold ota.XM4 ota.XM3\nheadroom') + 'fold_ratio min 1.3 100\n'
    spec = grid.read_spec(write(tmp_path, text, 'spec.txt'))
    assert spec.fold == (('ota', 'XM4'), ('ota', 'XM3'))


def test_fold_bound_without_fold_line_fails(tmp_path):
    with pytest.raises(grid.GridError, match='fold line'):
        grid.read_spec(write(tmp_path, SPEC + 'fold_ratio min 1.3 100\n', 'spec.txt'))


def test_moved_corner_and_whole_cell(tmp_path):
    text = SPEC.replace('corners ss_85 tt', 'corners ss_85 ff_n40@vdd=1.62,temp=85') \
               .replace('headroom ota.XM4 ota.XM6', 'headroom boostn ota.XM6')
    spec = grid.read_spec(write(tmp_path, text, 'spec.txt'))
    assert spec.corners == ['ss_85', 'ff_n40@vdd=1.62,temp=85']
    assert grid.corner_variant(spec.corners[1], 'here') == ('ff_n40', {'vdd': 1.62, 'temp': 85})
    assert grid.corner_variant('tt', 'here') == ('tt', {})
    assert spec.headroom == [('boostn', '*'), ('ota', 'XM6')]


def test_moved_corner_changes_only_what_it_names():
    limits = {'name': 'ff_n40', 'process': 'ff', 'vdd': 1.98, 'temp': -40, 'params': {'vddd': 1.98}}
    moved = evaluate.moved_corner(limits, 'ff_n40@vdd=1.62,temp=85', {'vdd': 1.62, 'temp': 85})
    assert (moved['vdd'], moved['temp'], moved['params'], moved['process']) == (1.62, 85, {'vddd': 1.98}, 'ff')
    assert (limits['vdd'], limits['temp']) == (1.98, -40)
    lines = evaluate.header(moved)
    assert '.temp 85' in lines and '.param vdd=1.62' in lines and '.param vddd=1.98' in lines
    assert evaluate.file_tag(moved['name']) == 'ff_n40_vdd_1.62_temp_85'


def test_whole_cell_headroom_lists_every_transistor():
    models = evaluate.device_models(['ota'], LEAF)
    spec = grid.Spec([], ['tt'], 85, [('ota', '*')])
    corner = evaluate.Corner({'name': 'tt'}, spec, models, {'ota': 'xcore'})
    assert corner.headroom_devices == ['ota.XM1', 'ota.XM2', 'ota.XM3']
    assert len(corner.probes) == 3 and 'xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat]' in corner.probes[2]


@pytest.mark.parametrize('corner, message', [
    ('ff_n40@vdd=1.62,vdd=1.7', 'given twice'),
    ('ff_n40@res=high', 'expected key=value'),
    ('ff_n40@vdd', 'expected key=value'),
    ('ff_n40@vdd=1,62', 'expected key=value'),
    ('ff_n40@vdd=fast', 'not a number'),
    ('@vdd=1.62', 'bad corner name'),
])
def test_garbled_moved_corner_fails(tmp_path, corner, message):
    with pytest.raises(grid.GridError, match=message):
        grid.read_spec(write(tmp_path, SPEC.replace('corners ss_85 tt', 'corners ss_85 ' + corner), 'spec.txt'))


def test_unknown_whole_cell_fails(tmp_path):
    with pytest.raises(grid.GridError, match='unknown cell'):
        grid.read_spec(write(tmp_path, SPEC.replace('headroom ota.XM4', 'headroom opamp'), 'spec.txt'))


@pytest.mark.parametrize('old, new', [
    ('gain_db  min 81  100', 'gain_db  above 81  100'),
    ('gain_db  min 81  100', 'gain_db  min 81'),
    ('gain_db  min 81  100', 'gain_db  min 0  100'),
    ('gain_db  min 81  100', 'gain_db  min 81  -1'),
    ('gain_db  min 81  100', 'gain_db  min 8l  100'),
    ('gain_db  min 81  100', 'slew  min 81  100'),
    ('noise_temp 85\n', ''),
])
def test_garbled_spec_fails(tmp_path, old, new):
    with pytest.raises(grid.GridError):
        grid.read_spec(write(tmp_path, SPEC.replace(old, new), 'spec.txt'))


# ------------------------------------------------------------------------------
# Sized netlists
# ------------------------------------------------------------------------------

def parameters(tmp_path, text):
    return grid.read_grid(write(tmp_path, text))


def test_sized_devices_keep_junction_formulas(tmp_path):
    found = parameters(tmp_path, 'ota.XM1.W, ota.XM2.W = (12, 60, 2)\nota.XM3.L = (0.5, 1.5, 0.1)\n')
    lines, start = evaluate.sized_leaves(found, ['ota'], LEAF)
    assert start == {'ota_xm1_w': 24, 'ota_xm3_l': 0.5}
    assert lines[1].startswith('.subckt ota ')
    device = {line.split()[0]: line for line in lines if line.startswith('XM')}
    assert ' W={ota_xm1_w} nf=4 ' in device['XM1'] and ' W={ota_xm1_w} ' in device['XM2']
    assert ' L={ota_xm3_l} W=68 ' in device['XM3']
    for line in device.values():
        assert "ad='int((nf+1)/2) * W/nf * 0.29'" in line
        assert "ps='2*int((nf+2)/2) * (W/nf + 0.29)'" in line
    assert lines.count('.ends') == 1


@pytest.mark.parametrize('line, message', [
    ('ota.XM7.W = (12, 60, 2)', 'no device XM7'),
    ('boostn.XM1.W = (8, 32, 2)', 'not in the library'),
    ('ota.XM1.W = (1, 60, 1)', 'below 0.42 um a finger'),
    ('ota.XM1.W, ota.XM3.W = (40, 120, 4)', 'differ in the schematic'),
])
def test_unknown_or_unfit_device_fails(tmp_path, line, message):
    with pytest.raises(grid.GridError, match=message):
        evaluate.sized_leaves(parameters(tmp_path, line + '\n'), ['ota'], LEAF)
