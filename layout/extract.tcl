# Capacitance-only extraction of the drawn resonator core for the modulator's benches.
# Run from build/extract (Magic writes one .ext file for each cell there); reads
# build/layout/resonator.gds and writes resonator_drawn.spice, every finger a device.
# layout/merge.py then joins parallel fingers so that transients run at schematic speed.
crashbackups stop
drc off
gds read ../layout/resonator.gds
load resonator
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o resonator_drawn.spice
quit -noprompt
