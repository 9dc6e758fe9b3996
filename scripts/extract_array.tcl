# The project's own extraction of the drawn array for the whole-DAC configuration (design review D1):
# Magic, capacitance only, parallel devices merged. Run from build/extract by `make extract`;
# scripts/extract_array.py then drops the shorted dummies and checks ports and order.
# Reads build/layout/cs_array.mag (with its subcells); writes build/extract/cs_array_magic.spice.
addpath ../layout
load cs_array -silent
select top cell
extract style ngspice()
extract no resistance
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o cs_array_magic.spice
quit -noprompt
