from dipsel.cells import dplat, pgen, plat

PLACEMENTS = {placement.name: placement for placement in pgen.PLACEMENTS + plat.PLACEMENTS + dplat.PLACEMENTS}
