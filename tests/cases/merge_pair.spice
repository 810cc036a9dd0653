* Schematic ports of the test cell
.subckt pair p n tail well vg vss
.ends pair
