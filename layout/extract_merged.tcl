# Integrator core netlist for simulation, with parallel fingers merged
#
# Magic extracts the drawn core flat, with capacitance only, and writes each group of
# fingers that share all four nets as one device with M fingers. signoff's own extraction
# gives one device per finger, 159 in all against 35 here, and the whole-circuit transient
# spends most of its time evaluating devices. signoff checks that this netlist matches the
# schematic and holds Magic's capacitance (extracted in signoff/modulator.toml).
# Run from build/layout, after integrator_core.tcl has written integrator_core.gds.

gds read integrator_core.gds
load integrator_core
flatten integrator_core_flat
load integrator_core_flat
cellname delete integrator_core
cellname rename integrator_core_flat integrator_core
select top cell
extract path .
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -p . -o integrator_core.merged.spice
quit -noprompt
