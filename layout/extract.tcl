# Insphase core extraction

# Read the .mag views, never the GDS. Magic drops NPC when it reads GDS, so every
# res_high_po would come back as res_generic_po.
drc off
path search [file normalize build/layout]
load qvco_core

# Flatten first. Extracted cell by cell, the substrate under the kit's devices
# comes out as a floating node of its own instead of vss.
flatten qvco_core_flat
load qvco_core_flat
select top cell

# Extract capacitance with coupling, no resistance, into build/pex. The last
# netlist is deleted first, so that a failed run leaves nothing to merge.
file mkdir build/pex
file delete build/pex/qvco_core_fingers.spice
extract path [file normalize build/pex]
extract no resistance
extract do capacitance
extract do coupling
extract all

# Write every finger and every parasitic capacitor
ext2spice lvs
ext2spice hierarchy off
ext2spice format ngspice
ext2spice merge none
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -p [file normalize build/pex] -o build/pex/qvco_core_fingers.spice
puts "qvco_core: wrote build/pex/qvco_core_fingers.spice"
quit -noprompt
