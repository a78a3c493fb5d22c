from dipsel.cells import plat

PLACEMENTS = {placement.name: placement for placement in plat.PLACEMENTS}
