poly = polygons(66, 20)
li = polygons(67, 20)
licon = polygons(66, 44)
mcon = polygons(67, 44)
areaid_ce = polygons(81, 19)

if FEOL
poly.not(areaid_ce).space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
end

# li.5 reaches its distance through three assignments
licon_peri = licon.not(areaid_ce)
li_edges_with_less_enclosure = li.enclosing(licon_peri, 0.08, projection).second_edges
error_corners = li_edges_with_less_enclosure.width(angle_limit(100.0), 1.dbu)
li_interact = licon_peri.interacting(error_corners.polygons(1.dbu))
li_interact.output("li.5", "li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um")

mconnotace = mcon.not(areaid_ce)
mconnotace.not(li).output("ct.4", "ct.4 : mcon should covered by li")
