import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location('merge', ROOT / 'layout' / 'merge.py')
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

CASE = ROOT / 'tests' / 'cases' / 'drawn_fingers.spice'


def joined(tmp_path):
    out = tmp_path / 'joined.spice'
    merge.main(str(CASE), str(out))
    return out.read_text()


def device_lines(text, model):
    return [line for line in text.splitlines() if model in line and line.startswith('X')]


def test_fingers_join_with_the_junction_totals_kept(tmp_path):
    fets = device_lines(joined(tmp_path), 'nfet')
    assert len(fets) == 1
    fields = dict(f.split('=') for f in fets[0].split() if '=' in f)
    assert fields['m'] == '3'
    count = 3
    # drain tail: 0.6 + 0.6 + 0.6 (the third finger drawn the other way round); source vssa: 3 + 0 + 0
    assert float(fields['ad']) * count == pytest.approx(1.8)
    assert float(fields['as']) * count == pytest.approx(3.0)
    assert float(fields['pd']) * count == pytest.approx(12.0)
    assert float(fields['ps']) * count == pytest.approx(20.0)


def test_mim_units_join_and_resistors_pass(tmp_path):
    text = joined(tmp_path)
    caps = device_lines(text, 'cap_mim')
    assert len(caps) == 1 and caps[0].endswith('m=2')
    assert len(device_lines(text, 'res_high_po')) == 1


def test_zero_capacitors_dropped(tmp_path):
    text = joined(tmp_path)
    caps = [line for line in text.splitlines() if line.startswith('C')]
    assert caps == ['C0 v1p vg1p 1.5f']


def test_wrapper_has_the_schematic_port_order(tmp_path):
    text = joined(tmp_path)
    header = [line for line in text.splitlines() if line.startswith('.subckt resonator ')]
    assert header == ['.subckt resonator ' + ' '.join(merge.SCHEMATIC_PORTS)]


def test_missing_port_refused(tmp_path):
    broken = tmp_path / 'broken.spice'
    broken.write_text(CASE.read_text().replace(' rng ', ' rngx '))
    with pytest.raises(SystemExit):
        merge.main(str(broken), str(tmp_path / 'out.spice'))


def test_capacitors_in_one_order_whatever_order_magic_writes():
    first = ['C7 b v1 2f', 'C2 a v1 1f', 'C9 v1 a 0.5f']
    second = ['C0 a v1 0.5f', 'C1 v1 b 2f', 'C5 v1 a 1f']
    assert merge.canonical_capacitors(first) == merge.canonical_capacitors(second)
    assert merge.canonical_capacitors(first) == ['C0 a v1 0.5f', 'C1 a v1 1f', 'C2 b v1 2f']


def test_capacitor_line_garbled():
    with pytest.raises(SystemExit):
        merge.canonical_capacitors(['C1 a b'])
