# Capacitance only, from the flattened cell, so that every finger keeps its own
# share of a shared diffusion
load dco_core
flatten dco_core_flat
load dco_core_flat
select top cell
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o dco_core_c.spice
quit -noprompt
