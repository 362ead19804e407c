# Taulis logic block LVS netlist from the routed design
# Write every placed cell of the routed database as CDL, fill and taps included,
# with each cell's pins in the order of the kit's subcircuit.
read_db $::env(LVS_ODB)
write_cdl -include_fillers -masters $::env(LVS_CELLS) $::env(LVS_CDL)
