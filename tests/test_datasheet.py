import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location('datasheet', ROOT / 'doc' / 'datasheet.py')
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_run_name(tmp_path):
    (tmp_path / 'run.txt').write_text('3803806\nclean\n2026-12-21\n')
    assert datasheet.run_name(tmp_path) == 'the `make signoff` run of commit 3803806 (a clean tree, 2026-12-21)'


@pytest.mark.parametrize('text', ['', '3803806\n', '3803806\ndirty\n2026-12-21\n', '3803806\nclean\n21.12.26\n'])
def test_run_name_rejects_garbled(tmp_path, text):
    (tmp_path / 'run.txt').write_text(text)
    with pytest.raises(ValueError):
        datasheet.run_name(tmp_path)


def test_run_name_missing(tmp_path):
    with pytest.raises(ValueError):
        datasheet.run_name(tmp_path)


def test_values(tmp_path):
    path = tmp_path / 'values.csv'
    path.write_text('row,where,value,unit,netlist\nsndr,tt,44.68,dB,configured\nsndr,ss_cold temp=125,43.9,dB,configured\n')
    assert datasheet.values(path) == {'sndr': {'tt': [44.68], 'ss_cold temp=125': [43.9]}}


def test_worst_in_both_orders():
    ceiling = {'name': 'bias_start', 'max': 20}
    floor = {'name': 'sndr', 'min': 44}
    window = {'name': 'damping', 'min': -0.0033, 'max': 0.0125}
    assert datasheet.worst(ceiling, [0.41, 0.0]) == 0.41
    assert datasheet.worst(ceiling, [0.0, 0.41]) == 0.41
    assert datasheet.worst(floor, [45.0, 44.3]) == 44.3
    assert datasheet.worst(floor, [44.3, 45.0]) == 44.3
    assert datasheet.worst(window, [0.012, -0.003]) == -0.003
    assert datasheet.worst(window, [-0.001, 0.012]) == 0.012
    with pytest.raises(ValueError):
        datasheet.worst(floor, [])


def test_values_rejects_unparsed(tmp_path):
    path = tmp_path / 'values.csv'
    path.write_text('row,where,value,unit,netlist\nsndr,tt,n/a,dB,configured\n')
    with pytest.raises(ValueError):
        datasheet.values(path)


def test_limits_and_misses():
    window = {'name': 'damping', 'min': -0.0033, 'max': 0.0125}
    floor = {'name': 'sndr', 'min': 44, 'unit': 'dB', 'stretch': True}
    ceiling = {'name': 'resonance', 'max': 0.6}
    assert datasheet.limit(window) == '-0.0033 to 0.0125'
    assert datasheet.limit(floor) == '>= 44 dB (stretch)'
    assert datasheet.limit(ceiling) == '<= 0.6'
    assert datasheet.cell(floor, 43.99) == '43.99 (missed)'
    assert datasheet.cell(floor, 44.0) == '44'
    assert datasheet.cell(ceiling, 0.61) == '0.61 (missed)'
    assert datasheet.cell(window, 0.0126) == '0.0126 (missed)'
    assert datasheet.cell(window, -0.0034) == '-0.0034 (missed)'
    with pytest.raises(ValueError):
        datasheet.limit({'name': 'bare'})


def test_every_row_has_a_source():
    for config in datasheet.CONFIGS:
        for row in datasheet.rows(config):
            assert datasheet.source(config, row)


def test_expand_rejects_an_unknown_include(tmp_path):
    with pytest.raises(ValueError):
        datasheet.expand('Title\n=====\n\n.. include:: other.rst\n', tmp_path)


def test_expand_keeps_plain_lines(tmp_path):
    assert datasheet.expand('Title\n=====\n\nText.\n', tmp_path) == 'Title\n=====\n\nText.\n'


def test_mismatch_samples_gather_under_their_corner(tmp_path):
    path = tmp_path / 'values.csv'
    path.write_text('row,where,value,unit,netlist\npulse_first,tt sample 1,459.0,mV,configured\n'
                    'pulse_first,tt sample 2,457.4,mV,configured\n')
    assert datasheet.values(path) == {'pulse_first': {'tt samples': [459.0, 457.4]}}


def test_a_page_goes_under_the_datasheet_heading():
    page = '.. generated\n\nLong runs\n=========\n\nText.\n\nLevels\n------\n\nMore.\n'
    assert datasheet.section(page) == 'Text.\n\nLevels\n~~~~~~\n\nMore.'
    with pytest.raises(ValueError):
        datasheet.section('no title\n')


def test_start_notes_name_rows():
    names = {row['name'] for config in datasheet.CONFIGS for row in datasheet.rows(config)}
    assert set(datasheet.START_NOTES) <= names


def test_start_note_follows_its_row():
    row = {'name': 'supply_current', 'figure': 'tone.idd_ma', 'max': 3, 'about': 'supply current'}
    lines = datasheet.table('nitro_notch', [row], {'supply_current': {'tt': [1.105]}})
    assert f'   * - supply current (``supply_current``). {datasheet.START_NOTES["supply_current"]}' in lines
    plain = {**row, 'name': 'sndr'}
    assert '   * - supply current (``sndr``)' in datasheet.table('nitro_notch', [plain], {'sndr': {'tt': [45.0]}})
