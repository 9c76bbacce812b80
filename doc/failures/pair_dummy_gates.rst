Input pair dummies left floating
================================

The first drawing of the input pair failed LVS with two extra nfets on the tail, each with its
gate on a net of its own. The end dummies' gates are tied to the tail columns beside them by a li
strap under the row, and the strap reached up to 0.1 um above the diffusion's lower edge, while the
columns' own li starts at the first contact, 0.145 um above it. The 0.045 um gap left both dummy
gates open and also broke li spacing (li.3 in both decks).

The strap now overlaps the columns' li by 0.155 um. The dummies then have gate, drain and source on
the tail and drop out of the comparison as shorted devices, and LVS matches.

The finding comes from `signoff run signoff/disc_core.toml --only drc,lvs` on the first drawing.
