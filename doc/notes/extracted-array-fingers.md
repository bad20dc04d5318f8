# Extracted array at two and a half times the run time

Magic extracts every finger of a switch as its own transistor. The drawn array has 200 switches with 2 to
8 fingers each, so its extracted netlist holds 744 MOS, and the whole chain went from about 800 to about
1,350 devices. benches/chain.sp (40 ns at tt) took 622 s on that netlist against 237 s on the schematic,
which would have pushed `.ci/run` far past its time budget.

The fingers of one switch are in parallel, with the same gate, bulk and length and the same two diffusion
nets. layout/merge_fingers.tcl joins them into one device with ng fingers and the summed width, junction
areas and perimeters, which the kit's model takes as given when as is not zero. For a 20 um, four-finger
switch the summed areas (ad = 3.8 um2 and as = 5.3 um2) equal the kit's own formula for ng = 4. Every
capacitor of the extraction is kept. signoff/tomquad_array.toml names this netlist as its `extracted` one, and
signoff simulates it in place of Magic's; its LVS and pex checks passed on it. With it the same deck took 290
s, with other runs sharing the machine.

`make extracted` draws the layout, runs `signoff extract` on layout/extract.toml (the cell alone, so that
the extraction does not wait for its own output), and writes build/layout/tomquad_array.spice. LVS compares
the layout with the schematic less its estimated wire loads (build/layout/tomquad_array_lvs.sp, written by
`make layout`), since the extraction stands in for them.
