OTA input pair's NPC short of its end contacts
==============================================

KLayout with rule licon.15 (NPC encloses a poly contact by 0.1 um), run on the GDS of 916003e, found
two violations in integrators 1 and 2 alike, at (19.79, 75.585) and (36.61, 75.585) um: the gate
contacts of the first and last fingers of the OTA's input pair. Magic's DRC and the kit's KLayout
deck, which signoff runs, were clean, because the deck checks only the core-area form of the rule
(licon.6, 0.045 um).

Cause: layout/ota.py drew one NPC over both contact lines of the pair from the first finger's poly
edge to the last's, and each contact stands 0.09 um inside its finger, so the NPC enclosed the two
end contacts by 0.09 um.

Fix: the NPC reaches 0.01 um past both end fingers, 0.1 um round every contact. Magic's extraction
of both integrators is the same to the byte as before, so no simulated figure moves, and the areas
stay 26,464 and 21,465 um2 (signoff run of both configurations with --only drc,lvs,pex on the layout
of 885101b). tests/test_layout_rules.py now runs the rule on all four drawn blocks in `make test`;
with the old NPC it fails integ1 and integ2, and passes the bias and the clock generator, which were
clean already.
