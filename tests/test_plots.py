import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from doc import plots

CASES = Path(__file__).resolve().parent / 'cases'
BENCHES = Path(__file__).resolve().parent.parent / 'benches'


def build_with(tmp_path, run='plots_run.txt'):
    build = tmp_path / 'build'
    build.mkdir()
    shutil.copy(CASES / run, build / 'run.txt')
    return build


def law_folder(build, name, search=None, law='plots_law.csv', cells='resonator_extracted'):
    folder = build / 'long/laws/spec/law' / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / law, folder / 'law.csv')
    (folder / 'search.json').write_text(json.dumps(search or json.loads((CASES / 'plots_search.json').read_text())))
    (folder / 'cells.spice').write_text(f'.include "build/core/{cells}.spice"\n')
    return folder


def test_run_name_reads_commit_state_and_date(tmp_path):
    assert plots.run_name(build_with(tmp_path)) == 'run 3803806 (clean, 2026-12-21)'


@pytest.mark.parametrize('text', [
    (CASES / 'plots_run_garbled.txt').read_text(),
    '3803806\nclean\n',
    '3803806\nclean\n2026-12-21\nextra\n',
    'not-a-hash\nclean\n2026-12-21\n',
    '3803806\nmodified\n2026-13-40\n',
    '',
])
def test_run_name_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / 'run.txt').write_text(text)
    with pytest.raises(ValueError, match='run.txt'):
        plots.run_name(tmp_path)


def test_run_name_missing_names_its_path(tmp_path):
    with pytest.raises(FileNotFoundError, match=str(tmp_path / 'run.txt')):
        plots.run_name(tmp_path)


def test_levels_table_reads_every_column():
    table = plots.read_table(CASES / 'plots_levels.csv', plots.LEVEL_COLUMNS)
    assert table['level_dbfs'].tolist() == [-6, -20, -12]
    assert table['sndr_db'].tolist() == [46.5, 33.0, 40.25]
    assert table['sndr_best_db'].tolist() == [55.0, 40.5, 48.0]


def test_table_refuses_an_empty_cell_and_names_its_line():
    with pytest.raises(ValueError, match='line 3, sndr_best_db'):
        plots.read_table(CASES / 'plots_levels_garbled.csv', plots.LEVEL_COLUMNS)


@pytest.mark.parametrize('text, message', [
    ('level_dbfs,sndr_db\n-6,46.5\n', 'no column sndr_best_db'),
    ('level_dbfs,sndr_db,sndr_best_db,k_eff,modulus_margin\n', 'no rows'),
    ('level_dbfs,sndr_db,sndr_best_db,k_eff,modulus_margin\n-6,nan,55,2.9,0.36\n', 'not finite'),
    ('', 'no column'),
])
def test_table_refuses_missing_columns_rows_and_values(tmp_path, text, message):
    path = tmp_path / 'levels.csv'
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        plots.read_table(path, plots.LEVEL_COLUMNS)


def test_values_keep_repeated_rows_and_single_refuses_them():
    path = CASES / 'plots_values.csv'
    values = plots.read_values(path)
    assert plots.single(values, 'sndr', 'tt', path) == 46.41
    assert plots.single(values, 'sndr', 'ss_cold', path) == 44.94
    assert values[('bias_start', 'tt')] == [0.41, 0.0]
    with pytest.raises(ValueError, match='2 values of row bias_start'):
        plots.single(values, 'bias_start', 'tt', path)
    with pytest.raises(ValueError, match='0 values of row sndr at ff_hot'):
        plots.single(values, 'sndr', 'ff_hot', path)


def test_waves_read_by_name():
    waves = plots.read_waves(CASES / 'plots_waves.txt', plots.OSC_WAVES)
    assert waves['time'].tolist() == [0, 1e-8, 2e-8]
    assert waves['v(v1p,v1n)'].tolist() == [0, 1e-3, -2e-3]
    assert waves['v(vdda)'].tolist() == [0, 0.018, 0.036]


def test_waves_refuse_a_short_row_and_a_missing_vector():
    with pytest.raises(ValueError, match='plots_waves_garbled.txt'):
        plots.read_waves(CASES / 'plots_waves_garbled.txt', plots.OSC_WAVES)
    with pytest.raises(ValueError, match='lacks'):
        plots.read_waves(CASES / 'plots_waves.txt', plots.BIAS_WAVES)


@pytest.mark.parametrize('deck, names', [('osc_start.sp', plots.OSC_WAVES), ('bias_start.sp', plots.BIAS_WAVES)])
def test_decks_write_the_vectors_that_the_plot_reads(deck, names):
    lines = [line.split() for line in (BENCHES / deck).read_text().splitlines() if line.startswith('wrdata ')]
    assert len(lines) == 1
    assert lines[0][1] == deck.replace('.sp', '_waves.txt')
    assert tuple(lines[0][2:]) == names


def test_laws_mark_the_searched_code_on_its_own_range(tmp_path):
    build = build_with(tmp_path)
    law_folder(build, 'ss_cold')
    law, = plots.load_laws(build)['laws']
    assert (law['corner'], law['temperature'], law['rng'], law['code']) == ('ss_cold', -40, 1, 15)
    assert law['searched_hz'] == pytest.approx(1.975e6)
    assert law['ranges'][0][1].tolist() == [2.1e6, 2.0e6, 1.9e6]
    assert law['source'] == 'extracted'


def test_laws_refuse_a_missing_range_a_far_code_and_a_twin(tmp_path):
    build = build_with(tmp_path)
    folder = law_folder(build, 'tt')
    (folder / 'law.csv').write_text('rng,code,resonance_hz\n0,0,2100000\n0,40,1900000\n')
    with pytest.raises(ValueError, match='no codes of range 1'):
        plots.load_laws(build)

    shutil.copy(CASES / 'plots_law.csv', folder / 'law.csv')
    search = json.loads((CASES / 'plots_search.json').read_text())
    (folder / 'search.json').write_text(json.dumps({**search, 'code': 41}))
    with pytest.raises(ValueError, match='outside'):
        plots.load_laws(build)

    (folder / 'search.json').write_text(json.dumps(search))
    law_folder(build, 'tt_again')
    with pytest.raises(ValueError, match='two laws'):
        plots.load_laws(build)


def test_laws_refuse_a_garbled_search_and_missing_files(tmp_path):
    build = build_with(tmp_path)
    with pytest.raises(FileNotFoundError, match='law.csv'):
        plots.load_laws(build)
    folder = law_folder(build, 'tt')
    (folder / 'search.json').write_text('{"corner": "tt", "rng": 1}')
    with pytest.raises(ValueError, match='no temperature_c, code'):
        plots.load_laws(build)
    (folder / 'search.json').write_text('{"corner": ')
    with pytest.raises(ValueError, match='not JSON'):
        plots.load_laws(build)
    (folder / 'search.json').unlink()
    with pytest.raises(FileNotFoundError, match=str(folder / 'search.json')):
        plots.load_laws(build)


def test_source_follows_the_run_folders_cells(tmp_path):
    build = build_with(tmp_path)
    extracted = law_folder(build, 'tt')
    schematic = law_folder(build, 'ff_hot', cells='resonator')
    assert plots.netlist_source(extracted / 'deeper', build) == 'extracted'
    assert plots.netlist_source(schematic, build) == 'schematic'
    (schematic / 'cells.spice').unlink()
    with pytest.raises(FileNotFoundError, match='cells.spice'):
        plots.netlist_source(schematic, build / 'long')


def test_levels_sorted_by_level_with_their_corner(tmp_path):
    build = build_with(tmp_path)
    folder = build / 'long/levels/spec/levels/tt'
    folder.mkdir(parents=True)
    shutil.copy(CASES / 'plots_levels.csv', folder / 'levels.csv')
    with pytest.raises(FileNotFoundError, match='loop.json'):
        plots.load_levels(build)
    shutil.copy(CASES / 'plots_loop.json', folder / 'loop.json')
    found = plots.load_levels(build)
    run, = found['runs']
    assert run['corner'] == 'tt'
    assert run['level_dbfs'].tolist() == [-20, -12, -6]
    assert run['sndr_db'].tolist() == [33.0, 40.25, 46.5]
    assert found['limit'] == 44


def test_missing_inputs_stop_every_plot_unless_a_list_leaves_them_out(tmp_path):
    build = build_with(tmp_path)
    folder = build / 'long/levels/tt'
    folder.mkdir(parents=True)
    shutil.copy(CASES / 'plots_levels.csv', folder / 'levels.csv')
    shutil.copy(CASES / 'plots_loop.json', folder / 'loop.json')
    out = tmp_path / 'plots'
    with pytest.raises(SystemExit, match='long/run.txt: missing'):
        plots.main(['--build', str(build), '--out', str(out)])
    assert not out.exists()

    shutil.copy(CASES / 'plots_run.txt', build / 'long' / 'run.txt')
    with pytest.raises(SystemExit, match='loop.json: missing'):
        plots.main(['--build', str(build), '--out', str(out)])
    assert not out.exists()

    plots.main(['--build', str(build), '--out', str(out), 'sndr_levels'])
    assert [path.name for path in out.iterdir()] == ['sndr_levels.png']
    assert np.all([path.stat().st_size > 0 for path in out.iterdir()])


def test_laws_refuse_a_third_range(tmp_path):
    build = build_with(tmp_path)
    folder = law_folder(build, 'tt')
    (folder / 'law.csv').write_text((CASES / 'plots_law.csv').read_text() + '2,0,2000000\n')
    with pytest.raises(ValueError, match='neither 0 nor 1'):
        plots.load_laws(build)


def test_laws_leave_out_a_corner_away_from_its_own_temperature(tmp_path):
    build = build_with(tmp_path)
    search = json.loads((CASES / 'plots_search.json').read_text())
    law_folder(build, 'tt_hot', search={**search, 'corner': 'tt', 'temperature_c': 125})
    with pytest.raises(FileNotFoundError, match='no law of a corner at its own temperature'):
        plots.load_laws(build)
    law_folder(build, 'ss_cold')
    law_folder(build, 'ss_cold_hot', search={**search, 'temperature_c': 125})
    assert [law['corner'] for law in plots.load_laws(build)['laws']] == ['ss_cold']


def test_levels_keep_a_failed_level_as_no_figure(tmp_path):
    build = build_with(tmp_path)
    folder = build / 'long/levels/tt'
    folder.mkdir(parents=True)
    (folder / 'levels.csv').write_text((CASES / 'plots_levels.csv').read_text() + '-60,failed,failed,failed,failed\n')
    shutil.copy(CASES / 'plots_loop.json', folder / 'loop.json')
    run = plots.load_levels(build)['runs'][0]
    assert run['level_dbfs'][0] == -60
    assert np.isnan(run['sndr_db'][0]) and np.isnan(run['modulus_margin'][0])
    assert run['sndr_db'].tolist()[1:] == [33.0, 40.25, 46.5]


def test_levels_refuse_a_half_failed_level(tmp_path):
    build = build_with(tmp_path)
    folder = build / 'long/levels/tt'
    folder.mkdir(parents=True)
    (folder / 'levels.csv').write_text((CASES / 'plots_levels.csv').read_text() + '-60,failed,40.1,failed,failed\n')
    shutil.copy(CASES / 'plots_loop.json', folder / 'loop.json')
    with pytest.raises(ValueError, match="line 5, sndr_db: 'failed'"):
        plots.load_levels(build)


def startup_build(tmp_path, start_us):
    build = build_with(tmp_path)
    spec = build / 'signoff/nitro_notch/spec'
    for bench, cells in (('osc_start', 'resonator_extracted'), ('bias_start', 'bias')):
        folder = spec / bench / 'tt'
        folder.mkdir(parents=True)
        shutil.copy(CASES / f'plots_{bench.split("_")[0]}_waves.txt', folder / f'{bench}_waves.txt')
        (folder / 'cells.spice').write_text(f'.include "build/core/{cells}.spice"\n')
    (spec / 'values.csv').write_text(f'row,where,value,unit,netlist\nosc_start,tt,{start_us},us,configured\n')
    return build


def test_startup_marks_the_start_that_the_waveform_shows(tmp_path):
    found = plots.load_startup(startup_build(tmp_path, 1.995))
    assert found['start_us'] == 1.995
    assert (found['osc_source'], found['bias_source']) == ('extracted', 'schematic')
    assert found['bias']['i(vprobe_slow)'].tolist() == [0, 1e-8, 1e-5]


@pytest.mark.parametrize('start_us', [1.0, 3.0, 0.2])
def test_startup_refuses_a_start_that_the_waveform_does_not_show(tmp_path, start_us):
    with pytest.raises(ValueError, match='reaches 100 mV at 2.000 us'):
        plots.load_startup(startup_build(tmp_path, start_us))
