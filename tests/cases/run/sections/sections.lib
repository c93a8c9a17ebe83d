* tockchar test library: two sections, as in the kit's combined sky130.lib.spice;
* each includes its own nested file. A deck reads one section with
* `.lib <this file> diode_a`, so the cache key must follow section_a.spice and
* nothing that only section diode_b reaches.
.lib diode_a
.include section_a.spice
.endl diode_a

.lib diode_b
.include section_b.spice
.endl diode_b
