"""What every row cell shares: boundary, supply rails with their ties, NWell and pSD."""
from redit.layout.draw import Drawing
from redit.layout.primitives import tie_strip
from redit.template import Template


def row_frame(d: Drawing, t: Template, sites: int):
    """Draw the template frame of a cell `sites` CoreSites wide; returns the width in nm."""
    width = t.width(sites)
    d.boundary(width, t.height)
    half_rail = t.rail_width // 2
    vss = tie_strip(d, "p", 0, width, t.vss_y, t.tap_activ_half, t.tap_cont_pitch, half_rail)
    vdd = tie_strip(d, "n", 0, width, t.vdd_y, t.tap_activ_half, t.tap_cont_pitch, half_rail)
    d.pin("VSS", "Metal1", *vss, label_at=(width // 2, t.vss_y))
    d.pin("VDD", "Metal1", *vdd, label_at=(width // 2, t.vdd_y))
    d.rect("NWell", -t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top)
    d.rect("pSD", -t.psd_overhang, t.psd_bottom, width + t.psd_overhang, t.psd_top)
    return width
