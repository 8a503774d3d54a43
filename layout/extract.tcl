# run from the folder that holds kf_core.gds
drc off
crashbackups stop
gds read kf_core.gds
load kf_core
select top cell
expand
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o kf_core.magic.spice
quit -noprompt
