.subckt cmfb_wires vdd vss outp outn vcm vcmc_nom vcmc hold phia phia_b phib phib_b

* estimated wire loads
* outputs carry the met3 bottom plates of the sense capacitors
coutp outp vss 10f
coutn outn vss 10f
cvcm vcm vss 4f
cvcmc_nom vcmc_nom vss 4f
cvcmc vcmc vss 4f
chold hold vss 3f
* phases run along the whole core
cphia phia vss 10f
cphia_b phia_b vss 10f
cphib phib vss 10f
cphib_b phib_b vss 10f

.ends cmfb_wires
