# NPC round poly contacts, licon.15
# The kit's KLayout deck checks only the core-area form (licon.6, 0.045 um).

source($input)
report("licon.15", $report)

diff = polygons(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
licon = polygons(66, 44)
npc = polygons(95, 20)

# a poly contact is a licon on poly off the diffusions
poly_licon = licon.and(poly).not(diff).not(tap)

npc.enclosing(poly_licon, 0.1, euclidian).output("licon.15", "npc enclosure of poly licon: 0.1 um")
poly_licon.not(npc).output("licon.15_outside", "poly licon outside npc")
