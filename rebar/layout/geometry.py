# ----------------------------------------------------------------------
# rebar/layout/geometry.py  own layout choices of the row generators
# ----------------------------------------------------------------------

from rebar.tech import GRID_NM, nm

# ----------------------------------------------------------------------
# Kit values the generators draw with, in nm
# ----------------------------------------------------------------------

CONT          = nm("Cnt.a")
CONT_SPACE    = nm("Cnt.b")
CONT_ACTIV    = nm("Cnt.c")    # Activ beyond Cont
CONT_POLY     = nm("Cnt.d")    # GatPoly beyond Cont
CONT_GATE     = nm("Cnt.f")    # Cont on Activ to GatPoly
ENDCAP        = nm("Gat.c")    # GatPoly beyond Activ
M1_END        = nm("M1.c1")    # Metal1 end enclosure of Cont
VIA_CUT       = nm("V1.a")
VIA_SIDE      = nm("V1.c")     # Metal1 and Metal2 side enclosure of Via1
VIA_END       = nm("V1.c1")    # Metal1 and Metal2 end enclosure of Via1
UNIT_NWELL    = nm("NW.c1")    # NWell beyond the P+ Activ of a thick-oxide unit

# Magic draws a via with a 5 nm border around its cut.
MAGIC_VIA_BORDER = 5
VIA = VIA_CUT + 2 * MAGIC_VIA_BORDER

# ----------------------------------------------------------------------
# Own choices, in nm
# ----------------------------------------------------------------------

TRACK          = VIA_CUT + 2 * VIA_END      # Metal2 track, and the Metal1 stub under a via
PAD            = VIA_CUT + 2 * VIA_SIDE     # Metal pad of a via across a track
TRACK_PITCH    = 500                        # track plus M2.b with margin
TRACK_OVERHANG = 300                        # tracks beyond the outermost unit
TRACK_CLEAR    = 120                        # first MOS track below the gate end caps
JUMPER_CLEAR   = 600                        # first jumper beyond the row end
BULK_REACH     = 500                        # bulk track beyond the others, clear of dummy strips

MOS_UNIT_GAP   = 400                        # Activ space between MOS units (Act.b is 210)
POLYCONT_ACT   = 180                        # poly contact to Activ, Cnt.e is 140
STRAP          = 290                        # gate strap height over the poly contacts
ROW_GAP        = 400                        # Metal2 and Metal1 space between stacked rows

RES_UNIT_GAP   = 900                        # resistor body space, SalBlock and implants apart
RES_M1_END     = 70                         # Metal1 beyond a resistor head Cont, as the kit's PCells
ROW_CLEAR      = 400                        # first resistor track beyond the implants
SEGMENT_GAP    = 500                        # Metal2 space between link segments on one track

TIE_ACTIV      = 360                        # tap strip and ring width
TIE_CONT_IN    = 100                        # tap Activ beyond its contact area
TIE_CLEAR      = 400                        # tap strip below the lowest track
RING_CLEAR     = 700                        # tap ring hole beyond every drawn shape
RING_CUT_GAP   = 100                        # side contact areas short of the corner ones
NWELL_ENCLOSE  = 1000                       # NWell beyond every drawn shape of a pmos row
PWELL_ENCLOSE  = 300                        # PWell beyond every drawn shape of an nmos row


def grid_down(value):
    return value - value % GRID_NM
