import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import oscillator, search, spice, trim  # noqa: E402


def main():
    corner = spice.Corner()
    found = trim.search(corner)
    code = found['code']
    measured = oscillator.transient(corner, code, corner.folder / 'trimmed', 'trimmed')
    resonances = found['resonances']
    print(f'error_pct = {abs(measured / (search.FS / 4) - 1) * 100:.4f}')
    print(f'ac_error_pct = {abs(found["error_ac"]) * 100:.4f}')
    print(f'code = {code}')
    print(f'code_margin = {search.landing_margin(code)}')
    print(f'pulling_pct = {found["pulling"] * 100:.4f}')
    print(f'f_code0_mhz = {resonances[0] / 1e6:.5f}')
    print(f'f_code126_mhz = {resonances[search.TOP] / 1e6:.5f}')


if __name__ == '__main__':
    main()
