# Flat capacitance extraction of the drawn DCO for simulation (make pex).
# Reads build/layout/dco.gds, which layout/dco.tcl writes, and writes build/layout/dco_flat.spice:
# every finger a device, every coupling capacitor kept (no threshold), no wire resistance.
# naklock.pex then merges the parallel fingers and puts the ports in the schematic's order.
crashbackups stop
drc off
cd build/layout
file delete -force dco_flat.spice
gds read dco.gds
load dco
flatten dco_flat
load dco_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o dco_flat.spice
quit -noprompt
