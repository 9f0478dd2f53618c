Noise counted twice
===================

The first noise estimate integrated the whole output noise of each held loop from .noise and
added the kT/C of every branch. It read 416 uVrms at tt. The held loop's noise contains the thermal
noise of the switch on-resistances, which is the kT/C already counted, the noise of the bench's
DC-path resistors and the OTA's flicker noise, which CDS removes.

design/noise.py now takes the integrated output noise of each OTA device from the per-device totals
of .noise, drops its flicker part, and refers the sampled OTA noise to the output through the charge
equations. The estimate is 210 uVrms at tt, with 93 uVrms of kT/C.

kT/C samples of the CDS capacitors
----------------------------------

The estimate then gave every switched capacitor two kT/C samples a period, the CDS capacitors
C_E included, and the review of the second landing (F15) read C_E as sampled once. The count of
each capacitor is now derived from its charge islands (ktc_samples in design/synth.py, checked by
tests/test_noise.py), and the kT/C of each branch is the count times kT C.

The edge that ends a phase samples a capacitor when it moves one of its plates to another node,
because the charge that the switches left on the capacitor is then frozen. A branch capacitor is
sampled at the end of both phases. At the end of its sampling phase it freezes the charge that it
carries into the integrating island, and at the end of the integrating phase it freezes the charge
that it takes back out, whose complement stays on the integrating capacitor. C_E is sampled when
the short of S and G opens. Through the integrating phase the island G holds the top plate of C_E
alone, and the OTA holds the voltage of G, so the charge of C_E stays what it was when the island
was formed. When S and the bottom plate of C_E part at the end of that phase, no charge moves on
C_E, and the next short of S and G sets it again. The integrating capacitors and k3 are never
moved by an edge, and their charge changes only by what the branches bring and take.

.. list-table:: kT/C samples at the end of each phase
   :header-rows: 1

   * - capacitor
     - end of phi1
     - end of phi2
   * - k1, k4, k5, k6
     - 1
     - 1
   * - C_E of integrator 1
     - 1
     - 0
   * - C_E of integrator 2
     - 0
     - 1
   * - C_A, C_B, k3
     - 0
     - 0

Where the noise of C_E lands
----------------------------

The estimate also dropped the noise charge of C_E on S alone, as it drops a branch's. When the
short of S and G opens, the charge that C_E holds short sits on its top plate on G, and S keeps
the complement, which the short carried until it opened. In the integrating phase the CDS store
then holds S off vcm by the noise voltage, and every branch on S transfers its charge against
that voltage. The estimate now drops the charge of C_E as +1 on S and -1 on G. tests/test_noise.py
checks this against the charge equations, with the bottom plate of C_E driven off vcm for one
storing phase.

The kT/C of C_E at 27 C, from ktc_noise of design/synth.py at each step on the same arrays:

.. list-table::
   :header-rows: 1

   * - kT/C (uVrms)
     - two samples, on S
     - one sample, on S
     - one sample, on S and G
   * - C_E of integrator 1
     - 45.0
     - 31.8
     - 56.1
   * - C_E of integrator 2
     - 25.9
     - 18.3
     - 70.6
   * - all capacitors
     - 92.6
     - 85.1
     - 118.4

The noise row read 189.31 uVrms at tt and 186.52 to 214.44 uVrms over the corners before this
change. From signoff sim of the noise bench at each corner (this issue's work):

.. list-table::
   :header-rows: 1

   * - corner
     - one sample, on S (uVrms)
     - one sample, on S and G (uVrms)
   * - tt
     - 185.71
     - 203.18
   * - ss_cold
     - 183.69
     - 197.53
   * - ss_hot
     - 210.31
     - 228.77
   * - ff_hot
     - 210.65
     - 229.08

The stretch row of at most 200 uVrms is now missed at tt, ss_hot and ff_hot. C_E of integrator 2
is the largest kT/C term, because its 8 units hold the largest noise voltage and 31 units of
branches (k5, k6 and k3) sit on S2 against it.
