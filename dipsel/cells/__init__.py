from dipsel.cells import pgen, plat

PLACEMENTS = {placement.name: placement for placement in pgen.PLACEMENTS + plat.PLACEMENTS}
