Extracted fingers doubling the simulation time
==============================================

Magic's extraction of integrator 1 lists every drawn finger as its own transistor, several
hundred of them. On 2 us of the atten record at tt the extracted netlist took 114 s against 67 s
for the schematic, which would have taken the CI run over its 150 CPU minutes once every filter row
ran on the extraction.

Fix: tools/merge_fingers.py merges transistors of the kit that share all four nets, model, width
and length into one instance with m = N, averaging their junction areas and perimeters, and drops
MIM units whose plates are one net (the shorted dummies). Merging into nf instead changed the
drain current by 12 %, so m is used: it multiplies the current exactly. All parasitic capacitors
are kept. The merged netlist ran the same record in 59 s. The sign-off configuration reads the
merged netlist; LVS is run on Magic's own extraction.
