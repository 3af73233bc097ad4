import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import oscillator, resonance, search, spice, trim  # noqa: E402


def main():
    corner = spice.Corner()
    found = trim.search(corner)
    rng, code = found['rng'], found['code']
    measured = oscillator.transient(corner, rng, code, corner.folder / 'trimmed', 'trimmed')
    centre, inverse_q = resonance.fine(corner, rng, code, found['resonances'](rng, code))
    resonances = found['resonances']
    print(f'error_pct = {abs(measured / (search.FS / 4) - 1) * 100:.4f}')
    print(f'ac_error_pct = {abs(centre / (search.FS / 4) - 1) * 100:.4f}')
    print(f'damping = {inverse_q:.5f}')
    print(f'range = {rng}')
    print(f'code = {code}')
    print(f'code_margin = {search.landing_margin(code)}')
    print(f'pulling_pct = {found["pulling"] * 100:.4f}')
    print(f'ac_offset_pct = {(centre / (search.FS / 4) - 1) * 100:.4f}')
    print(f'osc_offset_pct = {(measured / (search.FS / 4) - 1) * 100:.4f}')
    for end in (0, search.TOP):
        print(f'f_code{end}_mhz = {resonances(rng, end) / 1e6:.5f}')


if __name__ == '__main__':
    main()
