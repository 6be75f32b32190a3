# The Redit cell template (IHP SG13G2)

Every Redit cell is drawn on these numbers (`redit/template.py`; `tests/test_00_tech.py`
checks this table against the code). Lengths in um; y from the cell's bottom edge.
The row numbers are those of the kit's rows (CoreSite 0.48 x 3.78), so Redit row cells
abut sg13g2_stdcell cells on either side and in flipped rows; the abutment DRC tests
place them between kit cells to prove it.

| field | value | why |
|---|---|---|
| height | 3.78 | one sg13g2_stdcell row |
| site_width | 0.48 | widths are whole CoreSites |
| rail_width | 0.44 | Metal1 VSS rail centred on y = 0, VDD rail centred on y = 3.78 |
| tap_activ_half | 0.15 | tie Activ strips y -0.15..0.15 (p+, under VSS) and 3.63..3.93 (n+, under VDD), cell-wide |
| tap_psd_half | 0.18 | pSD over the substrate tie (pSD.c1 = 0.03 beyond its Activ) |
| tap_cont_pitch | 0.48 | one Cont per site along both ties, centred at x = 0.24 + 0.48 k |
| nwell_bottom | 1.75 | NWell edge; N+ Activ stays NW.d = 0.31 below it |
| nwell_top | 4.17 | NW.e = 0.24 above the n+ tie |
| nwell_overhang | 0.24 | NWell beyond the left and right cell edges (NW.e around the tie) |
| psd_bottom | 1.76 | pSD edge of the PMOS band |
| psd_top | 3.6 | pSD.d1 = 0.03 below the n+ tie |
| psd_overhang | 0.07 | pSD beyond the left and right cell edges, so neighbours' pSD merge |
| nmos_bottom | 0.48 | NFET gates keep pSD.j = 0.30 from the tie's pSD |
| nmos_top_max | 1.44 | N+ Activ keeps NW.d from NWell |
| pmos_bottom | 2.06 | P+ Activ NW.c = 0.31 inside NWell, PFET gates pSD.i = 0.30 inside pSD |
| pmos_top_max | 3.3 | PFET gates pSD.i inside the pSD top |
| activ_edge | 0.21 | device Activ keeps Act.b from the cell edge (kit cells draw Activ to the edge) |
| poly_edge | 0.09 | GatPoly keeps Gat.d + 0.02 from the cell edge |
| metal1_edge | 0.18 | non-rail Metal1 keeps M1.b from the cell edge |
| metal2_pitch | 0.42 | slice data pins on horizontal Metal2 tracks |
| metal2_offset | 0.21 | first Metal2 track centre above y = 0 |

Metal3 columns of the slices (x of the column centre from the slice's left edge, um):

| signal | x |
|---|---|
| CLK | 0.24 |
| Mem_CLK | 0.72 |
| Memory | 1.2 |
| Scan_EN | 1.68 |
| Error | 2.16 |

Row cells keep their pins on Metal1 (pin shapes on Metal1 pin purpose, labels on Metal1
text purpose, like the kit's row cells) and leave Metal2 and Metal3 to the router. Slice
cells add the Metal2 tracks and Metal3 columns above.

Every cell is tapped: the two tie strips run the full width of every cell, with their
Cont rows, under the rails.
