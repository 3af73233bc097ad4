"""Writes doc/layout.png and build/layout/size.txt (width and height in um) from build/layout/resonator.gds
(run after make layout, with a Python that has klayout)."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main(gds=ROOT / 'build/layout/resonator.gds', png=ROOT / 'doc/layout.png'):
    if not Path(gds).is_file():
        sys.exit(f'no layout at {gds}: run make layout first')
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.zoom_fit()
    view.save_image(str(png), 1000, 560)
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    (Path(gds).parent / 'size.txt').write_text(f'{box.width():.1f} {box.height():.1f}\n')
    print(f'{png}: {box.width():.1f} x {box.height():.1f} um')


if __name__ == '__main__':
    main()
