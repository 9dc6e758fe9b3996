# First step of the project's extraction of cs_array: Magic, C only, parallel devices merged (make extract)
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
